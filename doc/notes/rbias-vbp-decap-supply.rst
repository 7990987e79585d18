rbias: the loads' VSG on the supply
===================================

The clean-clone CI run on commit 55ac147 read 34.9 ps of supply-induced
jitter at ss against 30 (supply bench, 20 mV of ripple on vdda). With the
changes of commit dee5945 (larger swing, Miller cap across the replica loads)
the supply bench at ss on the extraction read 30.8 ps. Its Ks by line at
20 MHz showed where the ripple enters:

.. list-table::
   :header-rows: 1

   * - Line
     - Ks at 20 MHz (MHz/V)
     - Ks at 40 MHz (MHz/V)
   * - loads' VSG (vdda - vbp)
     - 178
     - 164
   * - vbn
     - 40
     - 48
   * - vbc
     - 35
     - 38
   * - the ring alone
     - 15
     - 15
   * - all, as they move together
     - 102
     - 71

The replica loop crosses at 7 to 20 MHz, so at 20 MHz vbp is held by its
capacitances alone, and Mkp, from vbp to vdda, is what makes vbp follow
vdda. We widened Mkp at its 8 um length and ran the supply bench and the
bias bench at ss on the extraction of each (signoff sim):

.. list-table::
   :header-rows: 1

   * - Mkp
     - Supply jitter at ss (ps)
     - VSG Ks at 20 MHz (MHz/V)
     - Power-up error at 400 ns, ss (%)
   * - 50 um (about 5 pF)
     - 30.8
     - 178
     - 1.06
   * - 75 um (about 7.5 pF)
     - 27.2
     - 165
     - 1.38
   * - 100 um (about 10 pF)
     - 24.3
     - 156
     - 1.89

The power-up at ss must end within 2% (bias_starts), and 100 um leaves too
little of it, so 75 um was kept. Each line is still above the 15 MHz/V that
the plan allows it at 20 MHz, and the loads' VSG is ten times over. The design
target of 24 ps at every corner is not reached at ss. What is left is to make
vbp follow vdda without slowing it: a larger Mkp with a faster replica
amplifier for the power-up, or loads whose gate is referred to vdda.
