The reference held at 1.8 V from the zero-current state, tt, 27 C, code 4: supply current and VREF after 300 us, and VREF at the operating point
* run from doc/vref after make ref: ngspice -b zero_state.sp (NETLIST=path to use another netlist)
* The PMOS gates start at VDD and the NMOS gates and every output at 0 V, with uic.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../build/ref/vref.spice
.temp 27
vdd vdd 0 1.8
vt2 trim2 0 1.8
vt1 trim1 0 0
vt0 trim0 0 0
xdut vdd 0 vref trim0 trim1 trim2 vref
.ic v(xdut.pg)=1.8 v(xdut.g6)=1.8 v(xdut.vcb)=1.8 v(xdut.sb)=1.8
+ v(xdut.d3)=1.8 v(xdut.d5)=1.8 v(xdut.d7)=1.8 v(xdut.d10)=1.8 v(xdut.d11)=1.8
+ v(xdut.vg2)=0 v(xdut.b2)=0 v(xdut.b4)=0 v(xdut.s4)=0 v(xdut.d9)=0 v(xdut.vg9)=0 v(xdut.t8)=0 v(vref)=0

.control
set num_threads=1
op
let vref_op_mv = v(vref) * 1e3
echo "vref_op_mv = $&vref_op_mv"
tran 1u 300u uic
let last = length(time) - 1
let idd_ua = -i(vdd)[last] * 1e6
let vref_mv = v(vref)[last] * 1e3
echo "idd_ua = $&idd_ua"
echo "vref_mv = $&vref_mv"
.endc
.end
