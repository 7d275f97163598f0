# M2C A (D2, S2), M4C B (D4, S4)
group A 2
group B 2
dummies 1
ring pwell B
