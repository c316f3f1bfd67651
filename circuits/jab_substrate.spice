* ------------------------------------------------------------------------------
* jab_substrate.spice  substrate PNPs of one Dickson stage
* ------------------------------------------------------------------------------
* Each rectifier PMOS has a vertical PNP: p+ source, n-well, substrate. It stays
* in every simulation of the drawn core from this level above it.

.subckt jab_substrate lo mid hi vss

* Emitter area is the kit's source area for w=10u ng=4, scaled from the 1.7 um2 used at
* w=5u ng=2. Collector area is the n-well with 0.62 um enclosure, which also puts the
* well-to-substrate capacitance of node mid on the rf side.
XQ1   vss  mid  lo            pnpMPA  a=2.92p  p=19.6u  ac=18.2p  pc=17.2u
XQ2   vss  hi   mid           pnpMPA  a=2.92p  p=19.6u  ac=18.2p  pc=17.2u

.ends jab_substrate
