* Jabrect review case 1: 0 dBm into 10 kohm, forced 8x1 and 4x2
* ------------------------------------------------------------------------------
* top_case1.sp  Vout where the controller must leave 8x1
* ------------------------------------------------------------------------------
.param pdbm  = 0
.param grp   = 0
.param rail  = 1
.param trf   = 0
.param vinit = 0.8
.param rload = 10k
.param trun  = 3u

.include benches/common/rf_dut.spice
.include benches/common/forced.spice

Rload  vout  0  {rload}

.option method=trap

.control
set groups = ( 0 1 )
.endc

.include benches/common/settle.spice

.control
print gbest
.endc
.end
