* Sub-circuit B of the reference, transistor level, for the review studies
* Port xd is the drain of M9 and xg the gate of M8. Tie them to close the loop.

.subckt sub_b vdd vss xd xg g9
Xm9 xd g9 vss vss sky130_fd_pr__nfet_01v8 w=50 l=3
R2 g9 vss {r2}

Xm8 d8 xg vss vss sky130_fd_pr__nfet_01v8 w=5 l=3
Vi6 d6 d8 0
Xm6 d6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=3
Xm7a g9 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=3
Xm7b g9 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=3
.ends
