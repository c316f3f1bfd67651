* ------------------------------------------------------------------------------
* jab_dickson.spice  single Dickson stage, diode-connected hv PMOS
* ------------------------------------------------------------------------------
.subckt jab_dickson rf lo hi vss

* pump and hold
XCp   rf   a    cap_cmim      w=20u   l=20u         $ 600 fF, about 35x node a
XCh   hi   lo   cap_cmim      w=10u   l=10u         $ ripple only, small for the reservoir ratio

* rectifier diodes, well on gate and drain
* The MOS junctions are zeroed on purpose. The drain junction is shorted to the well, and the
* source junction is the emitter of the substrate PNP below, so it is not counted twice.
XM1   a    a    lo   a        sg13_hv_pmos  w=5u   l=0.45u  ng=2  as=1e-18 ad=1e-18 ps=0 pd=0
XM2   hi   hi   a    hi       sg13_hv_pmos  w=5u   l=0.45u  ng=2  as=1e-18 ad=1e-18 ps=0 pd=0

* vertical PNP of each diode: p+ source, n-well, substrate
* Emitter area is the kit's source area for w=5u ng=2. Collector area is the n-well with 0.62 um
* enclosure, which also puts the well-to-substrate capacitance of node a on the rf side.
XQ1   vss  a    lo            pnpMPA  a=1.7p  p=11.4u  ac=12p  pc=13.9u
XQ2   vss  hi   a             pnpMPA  a=1.7p  p=11.4u  ac=12p  pc=13.9u

.ends jab_dickson
