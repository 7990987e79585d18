rbias layout: V-I loop margin after extraction
==============================================

The first drawn rbias placed the V-I mirrors (Mv4 to Mv7) at the far end of the
PMOS row from the V-I pair, so nge and nga ran about 95 um and 140 um along the
channel. In the bias bench at tt on the extracted vco (``signoff sim`` on a
scratch configuration with the first drawn vco) the V-I loop read
49.8 deg of phase margin at 11.6 MHz, against 59.3 deg on the schematic. The
mirror node nge carried 41.5 fF of wiring, nga 51.8 fF and nx 49.8 fF. The other
loops moved little (core 87.5 deg, replica 62.3 deg in band 0).

The V-I mirrors, Mv1 and Mv2, Rvi and Cc now sit together at the left end of
their rows, which brings nge down to 9.1 fF, nga to 30.4 fF and nx to 24.6 fF.
The same bench at tt then reads 57.1 deg at 12.2 MHz for the V-I loop, and every
kicked run still settles. The margin at ss and ff on the extraction has not
been run.
