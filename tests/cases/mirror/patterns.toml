# Mirrors of width 1 um and length 0.5 um unless a case says otherwise. A drawn case gives the
# pattern it must be drawn with, and a refused case the words its refusal must hold.

[[drawn]]
id = "tail on one row"
arguments = { ratios = [1, 6] }
pattern = "D2221222D"

[[drawn]]
id = "two outputs on one row"
arguments = { ratios = [1, 4, 4] }
pattern = "D323212323D"

[[drawn]]
id = "2 to 4 on three rows"
arguments = { ratios = [2, 4], rows = 3 }
pattern = "D12D/D22D/D21D"

[[drawn]]
id = "2 to 4 on three rows without a ring"
arguments = { ratios = [2, 4], rows = 3, ring = "none" }
pattern = "D12D/D22D/D21D"

[[drawn]]
id = "1 to 4 on three rows takes a grid of three by three"
arguments = { ratios = [1, 4], rows = 3 }
pattern = "DD2DD/D212D/DD2DD"

[[drawn]]
id = "4 to 4 on three rows, a filler at the centre"
arguments = { ratios = [4, 4], rows = 3 }
pattern = "D112D/D2D2D/D211D"

[[drawn]]
id = "2 to 6 on four rows"
arguments = { ratios = [2, 6], rows = 4 }
pattern = "D22D/D21D/D12D/D22D"

[[drawn]]
id = "1 to 8 on three rows"
arguments = { ratios = [1, 8], rows = 3 }
pattern = "D222D/D212D/D222D"

[[drawn]]
id = "1, 2 and 4 on three rows"
arguments = { ratios = [1, 2, 4], rows = 3 }
pattern = "D33DD/D212D/DD33D"

[[drawn]]
id = "1 to 4 on three rows, pfet with bars"
arguments = { device = "pfet_01v8", ring = "ntap", width = 27.5, length = 4.0, fingers = 4, ratios = [1, 4], rows = 3 }
pattern = "DD2DD/D212D/DD2DD"

[[drawn]]
id = "three entries of two, middle row of one net"
arguments = { ratios = [2, 2, 2], pattern = "D12D/D33D/D21D" }
pattern = "D12D/D33D/D21D"

[[drawn]]
id = "given pattern of two rows, rows left out"
arguments = { ratios = [2, 2], pattern = "D12D/D21D" }
pattern = "D12D/D21D"

[[drawn]]
id = "interdigitated over two rows"
arguments = { ratios = [1, 1, 2, 4], rows = 2, placement = "interdigitated" }
pattern = "D4341D/D2434D"

[[refused]]
id = "1 to 4 on two rows"
arguments = { ratios = [1, 4], rows = 2 }
says = ["filler dummies, entry 1 are odd", "take an odd number of rows", "interdigitated"]

[[refused]]
id = "1 to 1 on one row"
arguments = { ratios = [1, 1] }
says = ["entry 1, entry 2 are odd", "double the ratios or use placement = 'interdigitated'"]

[[refused]]
id = "1 to 3 on three rows"
arguments = { ratios = [1, 3], rows = 3 }
says = ["entry 1, entry 2 are odd"]
omits = ["odd number of rows"]

[[refused]]
id = "input at the end"
arguments = { ratios = [1, 6], pattern = "D1222222D" }
says = ["not common centroid as drawn", "entry 2 lies at", "entry 1 at"]

[[refused]]
id = "rows beside a one-row pattern"
arguments = { ratios = [1, 6], rows = 3, pattern = "D2221222D" }
says = ["rows = 3 disagrees", "1 row(s)"]
