group A 2
group B 2
group C 4
dummies 1
ring pwell B
