# M9, one group on the ports D and S
group A 8
dummies 1
ring pwell B
