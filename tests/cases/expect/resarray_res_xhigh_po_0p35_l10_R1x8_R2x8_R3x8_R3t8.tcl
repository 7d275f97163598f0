group R1 8
group R2 8
group R3 8
dummies 2
ring pwell B
