* Sub-circuit B supply ripple on R2 with C1 returned to VDD or to VSS
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include sub_b.spice

.param r2=1.37Meg c1=5p kret=1
.temp 27

Vdd vdd 0 dc 1.8 ac 1

* M5 of sub-circuit A as an ideal source
I5 vdd x 150n

X1 vdd 0 x x g9 sub_b

* C1 returns to VDD when kret is 1 and to VSS when it is 0
Eret ret 0 vdd 0 {kret}
C1 x ret {c1}

.control
set num_threads=1

* VREF estimate assumes 0.5 V with half of it from the R2 current (the M10 copy of I6)
let vref = 0.5
let share = 0.5

foreach kret 1 0
  set rail = vss
  if $kret = 1
    set rail = vdd
  end

  foreach c 5p 20p
    alterparam kret = $kret
    alterparam c1 = $c
    reset

    op
    let vgs9 = v(g9)
    let i6 = v.x1.vi6#branch
    let gm9 = @m.x1.xm9.msky130_fd_pr__nfet_01v8[gm]
    let m7_gds_pct = 100*@m.x1.xm7a.msky130_fd_pr__pfet_01v8[gds]/@m.x1.xm7a.msky130_fd_pr__pfet_01v8[id]
    set vgs9 = "$&vgs9"
    set i6 = "$&i6"
    set gm9 = "$&gm9"
    set m7_gds = "$&m7_gds_pct"

    ac lin 1 10k 10k
    let vr2_mv = 1000*mag(v(g9))
    let vr2_rel = 100*mag(v(g9))/$vgs9
    let i6_rel = 100*mag(v.x1.vi6#branch)/$i6
    let psr_db = -db(vref*share*i6_rel/100)
    echo "c1_to=$rail c1=$c vgs9_v=$vgs9 i6_a=$i6 gm9_s=$gm9 m7_gds_pct_per_v=$m7_gds vr2_mv_per_v=$&vr2_mv vr2_pct_per_v=$&vr2_rel i6_pct_per_v=$&i6_rel psr_vref_db=$&psr_db"
  end
end
.endc

.end
