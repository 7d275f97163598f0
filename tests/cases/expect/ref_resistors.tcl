group R1 15
group R2 36
group RB 6
group R3F 28
group R3 8
dummies 1
ring pwell B
