group A 4
group B 4
dummies 1
dummyrows 1
ring pwell B
