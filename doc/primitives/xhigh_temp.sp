One res_xhigh_po_0p35 unit of 0.35/10 um at 1 uA, tt, resistance at -40, 27 and 125 C
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param ibias=1u

* unit fed from the top, bottom end and substrate at ground
xunit top bottom 0 sky130_fd_pr__res_xhigh_po_0p35 l=10
i1 0 top {ibias}
vmeas bottom 0 0

.control
set num_threads=1
foreach celsius -40 27 125
  option temp=$celsius
  op
  let r_kohm = (v(top) - v(bottom)) / i(vmeas) / 1k
  echo "r_kohm at $celsius C = $&r_kohm"
end
.endc
.end
