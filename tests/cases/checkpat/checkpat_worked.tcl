# the worked record: a two by two common-centroid pair with its dummy frame
group A 2
group B 2
dummies 1
dummyrows 1
ring pwell B
