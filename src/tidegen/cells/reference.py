from __future__ import annotations

from tidegen.blocks.biquad import Biquad
from tidegen.primitives.differential_pair import DifferentialPair
from tidegen.primitives.guard_ring import GuardRing
from tidegen.primitives.mim_array import MimArray
from tidegen.primitives.mirror_array import MirrorArray
from tidegen.primitives.mosfet import Mosfet
from tidegen.units import um

CELLS = [
    # SINGLE DEVICES
    GuardRing(name="ring_ptap_nfet", device="nfet_01v8", width=um(1), length=um(0.15), ring="ptap"),
    GuardRing(name="ring_ntap_pfet", device="pfet_01v8", width=um(1), length=um(0.15), fingers=2, ring="ntap"),
    GuardRing(name="nfet_w0425_l0155_ring", device="nfet_01v8", width=um(0.425), length=um(0.155), fingers=3, ring="ptap"),
    Mosfet(name="nfet_f4_l1", device="nfet_01v8", width=um(2), length=um(1), fingers=4, units=2, ring="ptap"),
    Mosfet(name="pfet_f4_l05", device="pfet_01v8", width=um(1.5), length=um(0.5), fingers=4, ring="ntap",
           pin_layers={"D": "met3", "G": "met4", "B": "met2"}),
    Mosfet(name="nfet_w042_l018_upper_pins", device="nfet_01v8", width=um(0.42), length=um(0.18), fingers=3, ring="ptap",
           pin_layers={"D": "met3", "G": "met4", "S": "met3", "B": "met4"}),
    # WITHOUT A RING: OPEN TAP RAILS THAT A BLOCK JOINS TO ITS OWN RING
    Mosfet(name="nfet_f2_none", device="nfet_01v8", width=um(1), length=um(0.15), fingers=2, units=2, ring="none"),
    Mosfet(name="pfet_f2_none", device="pfet_01v8", width=um(1), length=um(0.5), fingers=2, ring="none", pin_layers={"B": "met2"}),
    # DIFFERENTIAL PAIRS
    DifferentialPair(name="pair_nfet_ota", device="nfet_01v8", width=um(2), length=um(1), pattern="DABBAD/DBAABD", ring="ptap"),
    DifferentialPair(name="pair_nfet_f2", device="nfet_01v8", width=um(1), length=um(0.15), fingers=2, pattern="DABBAD/DBAABD", ring="ptap",
                     pin_layers={"GA": "met3", "GB": "met3", "DA": "met4", "DB": "met4"}),
    DifferentialPair(name="pair_nfet_interdigitated", device="nfet_01v8", width=um(1), length=um(0.5), fingers=4,
                     pattern="DABBABAABD", ring="ptap"),
    DifferentialPair(name="pair_pfet_w0425_l0155", device="pfet_01v8", width=um(0.425), length=um(0.155), pattern="DABBAD/DBAABD",
                     ring="ntap"),
    DifferentialPair(name="pair_pfet_2row", device="pfet_01v8", width=um(2), length=um(0.5), fingers=2, pattern="DABBAD/DBAABD",
                     ring="ntap", pin_layers={"DA": "met1", "DB": "met1", "S": "met1"}),
    DifferentialPair(name="pair_nfet_l018", device="nfet_01v8", width=um(0.5), length=um(0.18), pattern="DABBABAABD", ring="ptap",
                     pin_layers={"B": "met3"}),
    DifferentialPair(name="pair_pfet_inner_dummy", device="pfet_01v8", width=um(1), length=um(0.3), pattern="DABBADBAABD", ring="ntap"),
    DifferentialPair(name="pair_nfet_none", device="nfet_01v8", width=um(2), length=um(1), pattern="DABBAD/DBAABD", ring="none"),
    DifferentialPair(name="pair_pfet_3row_none", device="pfet_01v8", width=um(1.11), length=um(0.205), fingers=8,
                     pattern="DDAABBDD/DBBDDAAD/DDAABBDD", ring="none", pin_layers={"DA": "met4", "DB": "met4", "S": "met4"}),
    DifferentialPair(name="pair_nfet_w042_none", device="nfet_01v8", width=um(0.42), length=um(0.15), ring="none"),
    # MIRROR ARRAYS
    MirrorArray(name="mirror_nfet_1to6", device="nfet_01v8", width=um(2), length=um(1), fingers=2, ratios=(1, 6), ring="ptap"),
    MirrorArray(name="mirror_nfet_matched", device="nfet_01v8", width=um(4), length=um(2.5), ratios=(2, 2, 4, 8), rows=2, ring="ptap"),
    MirrorArray(name="mirror_pfet_1124", device="pfet_01v8", width=um(1.5), length=um(1), fingers=2, ratios=(1, 1, 2, 4), rows=2,
                placement="interdigitated", diode=False, ring="ntap", pin_layers={"G": "met3", "D1": "met4"}),
    MirrorArray(name="mirror_nfet_none", device="nfet_01v8", width=um(1), length=um(0.5), ratios=(1, 4), ring="none"),
    MirrorArray(name="mirror_pfet_none", device="pfet_01v8", width=um(1), length=um(1), fingers=2, ratios=(2, 2), rows=2,
                placement="interdigitated", ring="none", pin_layers={"B": "met3"}),
    MirrorArray(name="mirror_nfet_rows_none", device="nfet_01v8", width=um(0.42), length=um(0.15), ratios=(1, 2), rows=2,
                placement="interdigitated", ring="none"),
    MirrorArray(name="mirror_nfet_2to4_3rows", device="nfet_01v8", width=um(1), length=um(0.5), ratios=(2, 4), rows=3, ring="ptap"),
    MirrorArray(name="mirror_pfet_1to4_3rows_none", device="pfet_01v8", width=um(1), length=um(0.5), ratios=(1, 4), rows=3, ring="none"),
    # MIM ARRAYS
    MimArray(name="mim_1to2_small", ratios=(1, 2), units=2, unit_size=um(4)),
    MimArray(name="mim_c1c2", ratios=(1, 2), units=6, unit_size=um(9.6)),
]

# BLOCKS
# The OTA forms and the DAC are the biquad's own parts, so that each is drawn once
BIQUAD = Biquad(name="biquad")
BLOCKS = [BIQUAD.cells["one_pair"], BIQUAD.cells["two_pairs"], BIQUAD.cells["dac"], BIQUAD]

REFERENCE = {cell.name: cell for cell in CELLS + BLOCKS}
