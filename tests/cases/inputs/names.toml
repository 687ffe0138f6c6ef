# Cell names. A name is 1 to 32 ASCII letters, digits and _, starting with a letter, matched whole.

[[refused]]
id = "name with a final newline"
kind = "Mosfet"
arguments = { name = "cell\n" }
says = ["name", "'cell\\n'", "1 to 32 ASCII letters, digits and _"]

[[refused]]
id = "mim name with a final newline"
kind = "MimArray"
arguments = { name = "cell\n" }
says = ["name", "'cell\\n'", "1 to 32 ASCII letters, digits and _"]

[[refused]]
id = "name of 33 characters"
kind = "Mosfet"
arguments = { name = "n23456789012345678901234567890123" }
says = ["name", "'n23456789012345678901234567890123'", "33 characters", "1 to 32"]

[[refused]]
id = "pair name of 33 characters"
kind = "DifferentialPair"
arguments = { name = "n23456789012345678901234567890123" }
says = ["name", "33 characters", "1 to 32"]

[[refused]]
id = "ring cell name of 33 characters"
kind = "GuardRing"
arguments = { name = "n23456789012345678901234567890123" }
says = ["name", "33 characters", "1 to 32"]

[[refused]]
id = "mirror name of 33 characters"
kind = "MirrorArray"
arguments = { name = "n23456789012345678901234567890123" }
says = ["name", "33 characters", "1 to 32"]

[[refused]]
id = "mim name of 33 characters"
kind = "MimArray"
arguments = { name = "n23456789012345678901234567890123" }
says = ["name", "33 characters", "1 to 32"]

[[refused]]
id = "name of 300 characters"
kind = "Mosfet"
arguments = { name = { repeat = "n", times = 300 } }
says = ["name", "'nnnnnnnnnnnnnnnnnnnnnnnnnnnnnnnnnnnnnnnn'... (300 characters)", "1 to 32"]

[[refused]]
id = "name with a letter outside ASCII"
kind = "Mosfet"
arguments = { name = "célula" }
says = ["name", "'célula'", "ASCII letters"]

[[refused]]
id = "name with a full-width letter"
kind = "Mosfet"
arguments = { name = "ｃell" }
says = ["name", "'ｃell'", "ASCII letters"]

[[refused]]
id = "name with a digit outside ASCII"
kind = "Mosfet"
arguments = { name = "cell２" }
says = ["name", "'cell２'", "ASCII letters"]

[[refused]]
id = "name empty"
kind = "Mosfet"
arguments = { name = "" }
says = ["name", "''", "1 to 32"]

[[refused]]
id = "name with a leading newline"
kind = "Mosfet"
arguments = { name = "\ncell" }
says = ["name", "'\\ncell'", "starting with a letter"]

[[refused]]
id = "name not text"
kind = "Mosfet"
arguments = { name = 7 }
says = ["name", "7", "1 to 32"]

[[accepted]]
id = "name of 32 characters"
kind = "Mosfet"
arguments = { name = "n2345678901234567890123456789012" }
stored = { name = "n2345678901234567890123456789012" }

[[accepted]]
id = "mim name of 32 characters"
kind = "MimArray"
arguments = { name = "n2345678901234567890123456789012" }
stored = { name = "n2345678901234567890123456789012" }

[[accepted]]
id = "name of one letter"
kind = "DifferentialPair"
arguments = { name = "a" }
stored = { name = "a" }

[[accepted]]
id = "name with digits and underscores"
kind = "MirrorArray"
arguments = { name = "Mirror_1to2_x" }
stored = { name = "Mirror_1to2_x" }
