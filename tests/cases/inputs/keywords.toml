# Keywords that are not fields of the primitive.

[[refused]]
id = "mosfet widht"
kind = "Mosfet"
arguments = { widht = { um = 2 } }
says = ["'widht'", "allowed fields: name, device, width, length, fingers, ring, pin_layers, units"]

[[refused]]
id = "mosfet pin_layer"
kind = "Mosfet"
arguments = { pin_layer = { D = "met3" } }
says = ["'pin_layer'", "allowed fields: name, device, width, length, fingers, ring, pin_layers, units"]

[[refused]]
id = "ring cell rings"
kind = "GuardRing"
arguments = { rings = "ptap" }
says = ["'rings'", "allowed fields: name, device, width, length, fingers, ring, pin_layers, units"]

[[refused]]
id = "pair finger"
kind = "DifferentialPair"
arguments = { finger = 2 }
says = ["'finger'", "allowed fields: name, device, width, length, fingers, ring, pin_layers, pattern"]

[[refused]]
id = "pair patern"
kind = "DifferentialPair"
arguments = { patern = "DBAABD/DABBAD" }
says = ["'patern'", "allowed fields: name, device, width, length, fingers, ring, pin_layers, pattern"]

[[refused]]
id = "mirror finger"
kind = "MirrorArray"
arguments = { finger = 2 }
says = ["'finger'", "allowed fields: name, device, width, length, fingers, ring, pin_layers, ratios, diode, placement, rows, pattern"]

[[refused]]
id = "mirror ratio"
kind = "MirrorArray"
arguments = { ratio = [1, 4] }
says = ["'ratio'", "ratios, diode, placement, rows, pattern"]

[[refused]]
id = "mim unitsize"
kind = "MimArray"
arguments = { unitsize = { um = 8 } }
says = ["'unitsize'", "allowed fields: name, ratios, units, unit_size, split, pin_layers"]

[[refused]]
id = "mim patern"
kind = "MimArray"
arguments = { patern = "D12D" }
says = ["'patern'", "allowed fields: name, ratios, units, unit_size, split, pin_layers"]

[[refused]]
id = "mosfet keyword of 50 characters"
kind = "Mosfet"
arguments = { k2345678901234567890123456789012345678901234567890 = 1 }
says = ["'k234567890123456789012345678901234567890'... (50 characters)", "allowed fields: name"]

[[accepted]]
id = "mosfet with every field spelt right"
kind = "Mosfet"
arguments = { width = { um = 2 }, fingers = 2, ring = "ptap", units = 2, pin_layers = { D = "met3" } }
stored = { width = { um = 2 }, fingers = 2, ring = "ptap", units = 2 }

[[accepted]]
id = "ring cell with ring spelt right"
kind = "GuardRing"
arguments = { ring = "ptap", fingers = 2 }
stored = { ring = "ptap", fingers = 2 }

[[accepted]]
id = "pair with pattern and fingers spelt right"
kind = "DifferentialPair"
arguments = { pattern = "DBAABD/DABBAD", fingers = 2 }
stored = { pattern = "DBAABD/DABBAD", fingers = 2 }

[[accepted]]
id = "mirror with fingers spelt right"
kind = "MirrorArray"
arguments = { fingers = 2, ratios = [1, 4] }
stored = { fingers = 2 }

[[accepted]]
id = "mim with unit_size spelt right"
kind = "MimArray"
arguments = { unit_size = { um = 8 } }
stored = { unit_size = { um = 8 } }
