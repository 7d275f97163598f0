# M2 A (D2), M4 B (D4, its own source S4), MB C (DB)
group A 2
group B 20
group C 2
dummies 1
ring pwell B
