#!/usr/bin/env python3
"""Output path cells: xschem/dcc, clkmux and outbuf (run from the repo root)."""

from schgen import Sheet

RESISTOR_L = 13.5


def dcc():
    sheet = Sheet("dcc")
    sheet.port("in", "IN IB HOLD")
    sheet.port("out", "OUT")
    sheet.port("inout", "VDD VSS")
    sheet.note("Floorplan: ramp stages and output inverters 14 x 10 um at the west edge, "
               "OTA and resistors 40 x 20 um in the middle,")
    sheet.note("the 31 x 31 um integrator MIM and the two 10 x 10 um filter MIMs to the east.")
    sheet.note("Loop: OUT averaged by RA/CA, compared with VDD/2 (RT/RB), integrated on CI as VC, "
               "VC sets the charge current of X, so the delay of OUT's falling edge.")
    sheet.note("X and Y are each pulled to VSS within about 30 ps on every cycle and then ramp up "
               "from there, so no edge depends on the length of the pulse before it.")

    # ramp stage X: delays the falling edge of OUT
    sheet.mos("MA1", "nfet_01v8", "X", "IN", "VSS", "VSS", 1, 0.15, note="fast reset of X, overrides the sources")
    sheet.mos("MA2", "pfet_01v8", "X", "VC", "VDD", "VDD", 2, 1,
              note="lower VC, faster ramp, earlier fall of OUT")
    sheet.mos("MA3", "pfet_01v8", "X", "IB", "VDD", "VDD", 4, 1, note="unit: 10 uA floor so X always rises")

    # squaring of X
    sheet.row()
    sheet.mos("MP3", "pfet_01v8", "XB", "X", "VDD", "VDD", 0.84, 0.15)
    sheet.mos("MN3", "nfet_01v8", "XB", "X", "VSS", "VSS", 0.42, 0.15)
    sheet.mos("MP4", "pfet_01v8", "XD", "XB", "VDD", "VDD", 0.84, 0.15)
    sheet.mos("MN4", "nfet_01v8", "XD", "XB", "VSS", "VSS", 0.42, 0.15,
              note="full-swing gate for MB1: a ramp on MB1 left the reset of Y slow after a long pulse")

    # ramp stage Y: fixed delay of the rising edge of OUT
    sheet.row()
    sheet.mos("MB1", "nfet_01v8", "Y", "XD", "VSS", "VSS", 1, 0.15, note="fast reset of Y")
    sheet.mos("MB2", "pfet_01v8", "Y", "IB", "VDD", "VDD", 4, 1, mult=2,
              note="two units: 20 uA, centres the range of MA2")

    # output inverters
    sheet.row()
    for i, (node_in, node_out, wn, wp) in enumerate([("Y", "Z", 0.42, 1), ("Z", "OUT", 0.84, 2)]):
        sheet.mos("MP%d" % (5 + i), "pfet_01v8", node_out, node_in, "VDD", "VDD", wp, 0.15)
        sheet.mos("MN%d" % (5 + i), "nfet_01v8", node_out, node_in, "VSS", "VSS", wn, 0.15)

    # averager and reference
    sheet.row()
    sheet.res("RA", "res_xhigh_po_0p35", "OUT", "AVG", "VSS", RESISTOR_L, note="100 k, with CA a 20 ns average")
    sheet.mim("CA", "AVG", "VSS", 10, 10)
    sheet.res("RT", "res_xhigh_po_0p35", "VDD", "REF", "VSS", RESISTOR_L)
    sheet.res("RB", "res_xhigh_po_0p35", "REF", "VSS", "VSS", RESISTOR_L,
              note="same resistor as RT and RA, so REF is VDD/2")
    sheet.mim("CR", "REF", "VSS", 10, 10)

    # integrator OTA
    sheet.row()
    sheet.mos("MT1", "pfet_01v8", "S1", "IB", "VDD", "VDD", 4, 1, note="unit: 10 uA")
    sheet.mos("MT2", "pfet_01v8", "S2", "IB", "VDD", "VDD", 4, 1, note="unit: 10 uA")
    sheet.res("RD", "res_xhigh_po_0p35", "S1", "S2", "VSS", 108,
              note="800 k across split tails: Gm about 2.5 uS, linear over the whole ripple")
    sheet.mos("MI1", "pfet_01v8_lvt", "DL", "REF", "S1", "VDD", 2, 1,
              note="lvt keeps the tails out of triode at ff and -40 C")
    sheet.mos("MI2", "pfet_01v8_lvt", "OTAO", "AVG", "S2", "VDD", 2, 1)
    sheet.mos("ML1", "nfet_01v8", "DL", "DL", "VSS", "VSS", 2, 1)
    sheet.mos("ML2", "nfet_01v8", "OTAO", "DL", "VSS", "VSS", 2, 1)

    # hold switch and integrator cap
    sheet.row(title="HOLD opens the OTA from CI, so VC keeps its charge. L=0.5 switches for leakage.")
    sheet.mos("MS1", "nfet_01v8", "OTAO", "HOLDB", "VC", "VSS", 0.42, 0.5)
    sheet.mos("MS2", "pfet_01v8", "OTAO", "HOLD", "VC", "VDD", 0.42, 0.5)
    sheet.mos("MH1", "pfet_01v8", "HOLDB", "HOLD", "VDD", "VDD", 0.84, 0.15)
    sheet.mos("MH2", "nfet_01v8", "HOLDB", "HOLD", "VSS", "VSS", 0.42, 0.15)
    sheet.mim("CI", "VC", "VSS", 31, 31, note="about 2 pF")

    # wire loads
    sheet.row()
    sheet.wire_cap("CWX", "X", 1, "8 um met1 at 0.12 fF/um")
    sheet.wire_cap("CWY", "Y", 1, "8 um met1 at 0.12 fF/um")
    sheet.wire_cap("CWO", "OUT", 3, "25 um met1 to RA and the mux at 0.12 fF/um")
    sheet.wire_cap("CWV", "VC", 4, "30 um met1 from CI to MA2 at 0.12 fF/um")
    sheet.wire_cap("CWA", "AVG", 3, "25 um met1 from CA to MI2 at 0.12 fF/um")
    sheet.write()


def clkmux():
    sheet = Sheet("clkmux", columns=5, pitch_x=480)
    sheet.port("in", "A B SEL LOS")
    sheet.port("out", "OUT")
    sheet.port("inout", "VDD VSS")
    sheet.note("Floorplan: one row of hd cells, 25 um long, A side west, B side east, output nand in the middle.")
    sheet.note("Each side: a rising-edge flop then a latch open while its clock is low, "
               "so an enable only moves in its own clock's low phase.")
    sheet.note("LOS clears the B flop and latch at once, so a stopped reference never has to deliver an edge.")

    # select
    sheet.std("XULOS", "inv_1", A="LOS", Y="LOSB")
    sheet.std("XUSELN", "nand2_1", A="SEL", B="LOSB", Y="SELN", note="SELN high picks A, LOS forces A")
    sheet.std("XUSELP", "inv_1", A="SELN", Y="SELP")
    sheet.std("XUDA", "nor2_1", A="SELP", B="ENB", Y="DA")
    sheet.std("XUDB", "nor2_1", A="SELN", B="ENA", Y="DB")

    # enable flops and latches
    sheet.row()
    sheet.std("XUFA", "dfrtp_1", CLK="A", D="DA", RESET_B="VDD", Q="QA")
    sheet.std("XULA", "dlrtn_1", D="QA", GATE_N="A", RESET_B="VDD", Q="ENA")
    sheet.std("XUFB", "dfrtp_1", CLK="B", D="DB", RESET_B="LOSB", Q="QB")
    sheet.std("XULB", "dlrtn_1", D="QB", GATE_N="B", RESET_B="LOSB", Q="ENB")

    # gating and output
    sheet.row()
    sheet.std("XUGA", "nand2_1", A="A", B="ENA", Y="NA")
    sheet.std("XUGB", "nand2_1", A="B", B="ENB", Y="NB")
    sheet.std("XUOUT", "nand2_1", A="NA", B="NB", Y="OUT")

    # wire loads
    sheet.row()
    sheet.wire_cap("CWA", "A", 3, "25 um met1 at 0.12 fF/um")
    sheet.wire_cap("CWB", "B", 3, "25 um met1 at 0.12 fF/um")
    sheet.wire_cap("CWO", "OUT", 1.5, "12 um met1 at 0.12 fF/um")
    sheet.wire_cap("CWE", "ENB", 2, "15 um met1 at 0.12 fF/um, crosses the row")
    sheet.wire_cap("CWF", "ENA", 2, "15 um met1 at 0.12 fF/um, crosses the row")
    sheet.write()


def outbuf():
    sheet = Sheet("outbuf")
    sheet.port("in", "IN")
    sheet.port("out", "OUT")
    sheet.port("inout", "VDD VSS")
    sheet.note("Floorplan: four inverters in a row, 30 x 12 um, output stage at the east edge next to the sampler route.")
    sheet.note("Each stage about 3x the one before, pMOS 2.8x nMOS so rise and fall match into 200 fF.")

    # inverter chain
    stages = [("IN", "A1", 0.6, 1.7, 1, 1, "small input so the mux's nand2_1 sees about 4 fF"),
              ("A1", "A2", 1.8, 5, 1, 1, None),
              ("A2", "A3", 5, 14, 1, 4, None),
              ("A3", "OUT", 12, 34, 4, 8, "final: 10-90% about 80 ps into 200 fF at tt")]
    for i, (node_in, node_out, wn, wp, fingers_n, fingers_p, note) in enumerate(stages):
        sheet.mos("MP%d" % (i + 1), "pfet_01v8", node_out, node_in, "VDD", "VDD", wp, 0.15, nf=fingers_p)
        sheet.mos("MN%d" % (i + 1), "nfet_01v8", node_out, node_in, "VSS", "VSS", wn, 0.15, nf=fingers_n, note=note)

    # wire loads
    sheet.row()
    sheet.wire_cap("CW1", "A2", 1, "8 um met1 at 0.12 fF/um")
    sheet.wire_cap("CW2", "A3", 2, "12 um met1 at 0.12 fF/um")
    sheet.wire_cap("CW3", "OUT", 3, "20 um met1/met2 strap at 0.13 fF/um")
    sheet.write()


if __name__ == "__main__":
    dcc()
    clkmux()
    outbuf()
