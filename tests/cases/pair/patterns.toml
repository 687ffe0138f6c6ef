# Differential pair patterns, drawn or refused.
# Every case is an nfet_01v8 of width 1 um in a ptap ring; says is part of the refusal.

[[drawn]]
pattern = "DABBAD/DBAABD"
fingers = [1, 2, 3, 4]
length = 0.15

[[drawn]]
pattern = "DBAABD/DABBAD"
fingers = [1, 2]
length = 0.5

[[drawn]]
pattern = "DABBABAABD"
fingers = [1, 2, 3]
length = 0.15

[[drawn]]
pattern = "DABBAD/DBAABD/DABBAD/DBAABD"
fingers = [1, 2]
length = 1.0

# A dummy between an A and a B unit, contacted on its middle finger
[[drawn]]
pattern = "DABBADBAABD"
fingers = [4]
length = 0.15

# A dummy of one finger between an A and a B unit, at a length where its contact fits its gate
[[drawn]]
pattern = "DABBADBAABD"
fingers = [1, 2]
length = 0.3

# The review's case: a dummy of one finger beside units of four put the centroids 0.78 um apart
[[refused]]
pattern = "DBDADABABD"
fingers = 4
length = 0.5
says = "cannot be wired with A and B alike"

[[refused]]
pattern = "DABBAD"
fingers = 1
length = 0.15
says = "cannot be wired with A and B alike"

[[refused]]
pattern = "DABABBABAD"
fingers = 4
length = 0.5
says = "cannot be wired with A and B alike"

[[refused]]
pattern = "DAABBD/DAABBD"
fingers = 1
length = 0.15
says = "is not common centroid"

# The same inner dummy with two fingers has no room for its gate contact at this length
[[refused]]
pattern = "DABBADBAABD"
fingers = 2
length = 0.15
says = "has no room for its gate contact"

# Dummies of one finger between two B units, and between two A units, have no column clear of both neighbours' pads
[[refused]]
pattern = "DABDBABADABD"
fingers = 1
length = 0.3
says = "has no column clear of both"
