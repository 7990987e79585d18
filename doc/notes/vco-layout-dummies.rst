vco layout: pair dummies with their gates on vss
================================================

The first dummies at the two ends of the pair row had their gates on vss and
both diffusions on tail. LVS of dcell alone (``signoff extract`` on a scratch
configuration) counted 17 NMOS devices against the schematic's 16 and 12 channel
ends on tail against 10, because only a device with every terminal on one net
is dropped as a shorted dummy. Each dummy's gate is now tied to its own outer
diffusion on tail, and dcell matches.
