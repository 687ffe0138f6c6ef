# Refused values longer than 40 characters are shown as their first 40 and their length.

[[refused]]
id = "pair pattern of 1000 units"
kind = "DifferentialPair"
arguments = { pattern = { repeat = "AB", times = 500, before = "D", after = "D" } }
says = ["pattern", "'DABABABABABABABABABABABABABABABABABABABA'... (1002 characters)", "1 to 64"]

[[refused]]
id = "pair pattern of 1000 units with a foreign letter"
kind = "DifferentialPair"
arguments = { pattern = { repeat = "ABC", times = 333, before = "D", after = "D" } }
says = ["pattern", "(1001 characters)", "A, B and D"]

[[refused]]
id = "mirror pattern of 1000 units"
kind = "MirrorArray"
arguments = { pattern = { repeat = "12", times = 500, before = "D", after = "D" } }
says = ["pattern", "'D121212121212121212121212121212121212121'... (1002 characters)"]

[[refused]]
id = "device of 100 characters"
kind = "Mosfet"
arguments = { device = { repeat = "nfet_", times = 20 } }
says = ["device", "(100 characters)", "nfet_01v8, pfet_01v8"]

[[refused]]
id = "ring of 60 characters"
kind = "DifferentialPair"
arguments = { ring = { repeat = "ptap", times = 15 } }
says = ["ring", "(60 characters)", "ptap, ntap, none"]

[[refused]]
id = "ring cell ring of 60 characters"
kind = "GuardRing"
arguments = { ring = { repeat = "ptap", times = 15 } }
says = ["ring", "(60 characters)", "ptap, ntap"]

[[refused]]
id = "mirror placement of 64 characters"
kind = "MirrorArray"
arguments = { placement = { repeat = "centroid", times = 8 } }
says = ["placement", "(64 characters)", "common_centroid, interdigitated"]

[[refused]]
id = "mirror ratios of 100 entries"
kind = "MirrorArray"
arguments = { ratios = { repeat = [1], times = 100 } }
says = ["ratios", "characters)", "2 to 9"]

[[refused]]
id = "mim ratios of 100 entries"
kind = "MimArray"
arguments = { ratios = { repeat = [1], times = 100 } }
says = ["ratios", "characters)", "2 to 4"]

[[refused]]
id = "pin layer of 60 characters"
kind = "Mosfet"
arguments = { pin_layers = { D = { repeat = "met2", times = 15 } } }
says = ["pin_layers", "(60 characters)", "met1, met2, met3, met4"]

# A value of exactly 40 characters is shown whole
[[refused]]
id = "device of 40 characters"
kind = "Mosfet"
arguments = { device = { repeat = "nfet_", times = 8 } }
says = ["device", "'nfet_nfet_nfet_nfet_nfet_nfet_nfet_nfet_'", "nfet_01v8, pfet_01v8"]
omits = ["characters)"]

# The drawing refuses a single row that reads differently turned half a turn
[[refused]]
id = "pair pattern of 64 units per device in one row"
kind = "DifferentialPair"
arguments = { pattern = { repeat = "ABBA", times = 32, before = "D", after = "D" } }
says = ["pattern", "'DABBAABBAABBAABBAABBAABBAABBAABBAABBAABB'... (130 characters)"]

# 64 units per device in two rows, at the limit
[[accepted]]
id = "pair pattern of 64 units per device"
kind = "DifferentialPair"
arguments = { pattern = "DABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAD/DBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABD" }
stored = { pattern = "DABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAD/DBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABBAABD" }

[[accepted]]
id = "mirror pattern given in full"
kind = "MirrorArray"
arguments = { pattern = "D212D" }
stored = { pattern = "D212D" }
