* ------------------------------------------------------------------------------
* jab_dickson.spice  single Dickson stage, diode-connected hv PMOS
* ------------------------------------------------------------------------------
* The substrate PNPs under both diodes are in jab_substrate, one level above the
* drawn core, because the layout has no device for them to extract.

.subckt jab_dickson rf lo mid hi

* pump and hold
XCp1  rf   mid  cap_cmim      w=10u   l=10u         $ pump, four units of 150 fF
XCp2  rf   mid  cap_cmim      w=10u   l=10u         $ for the core's common centroid
XCp3  rf   mid  cap_cmim      w=10u   l=10u
XCp4  rf   mid  cap_cmim      w=10u   l=10u
XCh   hi   lo   cap_cmim      w=10u   l=10u         $ ripple only, small for the reservoir ratio

* rectifier diodes, well on gate and drain
* The MOS junctions are zeroed on purpose. The drain junction is shorted to the well, and the
* source junction is the emitter of the substrate PNP below, so it is not counted twice.
* 10 um sizes for current at -5 and 0 dBm. At 12 uA and a 1.05 V peak a stage gives 0.62 V
* against 0.54 V at 5 um, for 10 fF more on rf.
XM1   mid  mid  lo   mid      sg13_hv_pmos  w=10u  l=0.45u  ng=4  as=1e-18 ad=1e-18 ps=0 pd=0
XM2   hi   hi   mid  hi       sg13_hv_pmos  w=10u  l=0.45u  ng=4  as=1e-18 ad=1e-18 ps=0 pd=0

.ends jab_dickson
