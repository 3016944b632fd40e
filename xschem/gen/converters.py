#!/usr/bin/env python3
"""Level converters and bias: xschem/d2s, se2d and bias (run from the repo root)."""

from schgen import Sheet

TAIL_UNITS = 3
MIRROR_K = 4


def d2s():
    sheet = Sheet("d2s")
    sheet.port("in", "INP INN IB")
    sheet.port("out", "OUT")
    sheet.port("inout", "VDD VSS")
    sheet.note("floorplan: bias and tails left, the nMOS and pMOS pairs with their mirrors in one row in the middle, "
               "inverters right (about 12 x 8 um)")

    # bias and tails
    sheet.mos("MPB", "pfet_01v8", "NB", "IB", "VDD", "VDD", 4, 1, note="unit from IB, sets the nMOS tail line")
    sheet.mos("MNB", "nfet_01v8", "NB", "NB", "VSS", "VSS", 2, 1)
    sheet.mos("MPT", "pfet_01v8", "TP", "IB", "VDD", "VDD", 4, 1, mult=TAIL_UNITS,
              note="%d units, %d uA" % (TAIL_UNITS, 10 * TAIL_UNITS))
    sheet.mos("MNT", "nfet_01v8", "TN", "NB", "VSS", "VSS", 2, 1, mult=TAIL_UNITS,
              note="%d units, %d uA" % (TAIL_UNITS, 10 * TAIL_UNITS))

    # nMOS pair, pMOS mirror
    sheet.row()
    sheet.mos("MN1", "nfet_01v8_lvt", "DN", "INP", "TN", "VSS", 1, 0.15,
              note="lvt pairs: one of the two conducts anywhere in 0.5 to 1.3 V common mode")
    sheet.mos("MN2", "nfet_01v8_lvt", "AO", "INN", "TN", "VSS", 1, 0.15)
    sheet.mos("MPL1", "pfet_01v8_lvt", "DN", "DN", "VDD", "VDD", 1, 0.35)
    sheet.mos("MPL2", "pfet_01v8_lvt", "AO", "DN", "VDD", "VDD", 1, 0.35)

    # pMOS pair, nMOS mirror
    sheet.row()
    sheet.mos("MP1", "pfet_01v8_lvt", "DP", "INP", "TP", "VDD", 2, 0.35)
    sheet.mos("MP2", "pfet_01v8_lvt", "AO", "INN", "TP", "VDD", 2, 0.35)
    sheet.mos("MNL1", "nfet_01v8", "DP", "DP", "VSS", "VSS", 0.5, 0.15)
    sheet.mos("MNL2", "nfet_01v8", "AO", "DP", "VSS", "VSS", 0.5, 0.15)

    # inverters
    sheet.row()
    sheet.mos("MPI", "pfet_01v8", "AB", "AO", "VDD", "VDD", 0.84, 0.15, note="small: loads the comparator node")
    sheet.mos("MNI", "nfet_01v8", "AB", "AO", "VSS", "VSS", 0.42, 0.15)
    sheet.mos("MPO", "pfet_01v8", "OUT", "AB", "VDD", "VDD", 3, 0.15, note="sized for 20 fF")
    sheet.mos("MNO", "nfet_01v8", "OUT", "AB", "VSS", "VSS", 1.5, 0.15)

    # wire loads
    sheet.row()
    sheet.wire_cap("CWA", "AO", 0.6, "5 um met1 at 0.12 fF/um")
    sheet.wire_cap("CWO", "OUT", 1.2, "10 um met1 at 0.12 fF/um")
    sheet.wire_cap("CWP", "INP", 1.0, "8 um met1 at 0.12 fF/um")
    sheet.wire_cap("CWN", "INN", 1.0, "8 um met1 at 0.12 fF/um")
    sheet.wire_cap("CWT", "TP", 0.5, "4 um met1 at 0.12 fF/um")
    sheet.wire_cap("CWB", "IB", 1.2, "10 um met1 at 0.12 fF/um")
    sheet.write()


def se2d():
    sheet = Sheet("se2d")
    sheet.port("in", "IN IB")
    sheet.port("out", "OUTP OUTN REFS")
    sheet.port("inout", "VDD VSS")
    sheet.note("floorplan: input inverter left, the two paths as mirrored rows with the latch between them, "
               "drivers right at the mux edge (about 10 x 6 um)")
    sheet.note("IB is not used: the cell is all CMOS and draws no static current")

    # input and REFS copy
    sheet.mos("MPA", "pfet_01v8", "A", "IN", "VDD", "VDD", 2, 0.15)
    sheet.mos("MNA", "nfet_01v8", "A", "IN", "VSS", "VSS", 1, 0.15)
    sheet.mos("MPR", "pfet_01v8", "REFS", "A", "VDD", "VDD", 1, 0.15)
    sheet.mos("MNR", "nfet_01v8", "REFS", "A", "VSS", "VSS", 0.5, 0.15)

    # true path, the pass gate stands in for one inverter delay
    sheet.row()
    sheet.mos("MNG", "nfet_01v8", "A", "VDD", "PM", "VSS", 0.6, 0.15,
              note="always-on pass gate, matched to the delay of MPN/MNN")
    sheet.mos("MPG", "pfet_01v8", "PM", "VSS", "A", "VDD", 2, 0.15)

    # complement path
    sheet.mos("MPN", "pfet_01v8", "NM", "A", "VDD", "VDD", 1.5, 0.15)
    sheet.mos("MNN", "nfet_01v8", "NM", "A", "VSS", "VSS", 0.75, 0.15)

    # edge-aligning latch
    sheet.row()
    sheet.mos("MPK1", "pfet_01v8", "NM", "PM", "VDD", "VDD", 0.42, 0.15,
              note="weak cross-coupled pair: pulls the two edges together")
    sheet.mos("MNK1", "nfet_01v8", "NM", "PM", "VSS", "VSS", 0.42, 0.15)
    sheet.mos("MPK2", "pfet_01v8", "PM", "NM", "VDD", "VDD", 0.42, 0.15)
    sheet.mos("MNK2", "nfet_01v8", "PM", "NM", "VSS", "VSS", 0.42, 0.15)

    # drivers
    sheet.row()
    sheet.mos("MPP", "pfet_01v8", "OUTP", "PM", "VDD", "VDD", 3, 0.15,
              note="sized for the mux pair, one d2s and wire (about 20 fF)")
    sheet.mos("MNP", "nfet_01v8", "OUTP", "PM", "VSS", "VSS", 1.5, 0.15)
    sheet.mos("MPQ", "pfet_01v8", "OUTN", "NM", "VDD", "VDD", 3, 0.15)
    sheet.mos("MNQ", "nfet_01v8", "OUTN", "NM", "VSS", "VSS", 1.5, 0.15)

    # wire loads
    sheet.row()
    sheet.wire_cap("CWP", "OUTP", 1.8, "15 um met1 at 0.12 fF/um")
    sheet.wire_cap("CWN", "OUTN", 1.8, "15 um met1 at 0.12 fF/um")
    sheet.wire_cap("CWA", "A", 0.6, "5 um met1 at 0.12 fF/um")
    sheet.wire_cap("CWR", "REFS", 1.2, "10 um met1 at 0.12 fF/um")
    sheet.write()


def bias():
    sheet = Sheet("bias")
    sheet.port("in", "ENB")
    sheet.port("out", "IBN IBP")
    sheet.port("inout", "VDD VSS")
    sheet.note("floorplan: pMOS mirror row on top, nMOS row with the K-side interleaved below, resistor to the right, "
               "start-up and shutdown in a strip on the left (about 20 x 14 um)")

    # core
    sheet.mos("MP1", "pfet_01v8", "IBN", "IBP", "VDD", "VDD", 4, 1, note="unit pMOS: the IBP line copies this branch")
    sheet.mos("MP2", "pfet_01v8", "IBP", "IBP", "VDD", "VDD", 4, 1)
    sheet.mos("MN1", "nfet_01v8", "IBN", "IBN", "VSS", "VSS", 2, 1, note="unit nMOS diode: the IBN line")
    sheet.mos("MN2", "nfet_01v8", "IBP", "IBN", "RS", "VSS", 2, 1, mult=MIRROR_K, note="K=%d" % MIRROR_K)
    sheet.res("R1", "res_high_po_0p35", "RS", "VSS", "VSS", 8.1, note="sets the current, about 10 uA at tt")

    # start-up
    sheet.row()
    sheet.mos("MSE", "pfet_01v8", "SU", "ENB", "VDD", "VDD", 0.42, 0.15, note="cuts the pull-up in shutdown")
    sheet.mos("MSP", "pfet_01v8", "ST", "IBN", "SU", "VDD", 0.42, 8,
              note="weak pull-up, gate on IBN so it nearly shuts off once the core runs")
    sheet.mos("MSN", "nfet_01v8", "ST", "IBN", "VSS", "VSS", 1, 1, note="holds ST low once IBN is up")
    sheet.mos("MS", "nfet_01v8", "IBP", "ST", "VSS", "VSS", 1, 0.5, note="start-up: pulls IBP down while the core is off")

    # shutdown
    sheet.row()
    sheet.mos("MIP", "pfet_01v8", "ENBB", "ENB", "VDD", "VDD", 0.42, 0.15)
    sheet.mos("MIN", "nfet_01v8", "ENBB", "ENB", "VSS", "VSS", 0.42, 0.15)
    sheet.mos("MEP", "pfet_01v8", "IBP", "ENBB", "VDD", "VDD", 1, 0.15)
    sheet.mos("MEN", "nfet_01v8", "IBN", "ENB", "VSS", "VSS", 1, 0.15)
    sheet.mos("MES", "nfet_01v8", "ST", "ENB", "VSS", "VSS", 0.42, 0.15, note="keeps the start-up off in shutdown")

    # wire loads
    sheet.row()
    sheet.wire_cap("CWP", "IBP", 2.4, "20 um met1 at 0.12 fF/um (inside the cell)")
    sheet.wire_cap("CWN", "IBN", 1.8, "15 um met1 at 0.12 fF/um")
    sheet.wire_cap("CWR", "RS", 0.6, "5 um met1 at 0.12 fF/um")
    sheet.write()


if __name__ == "__main__":
    d2s()
    se2d()
    bias()
