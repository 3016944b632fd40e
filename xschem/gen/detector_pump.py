#!/usr/bin/env python3
"""Phase detector and charge pump: xschem/pfd and cp (run from the repo root)."""

from schgen import Sheet

# delay stages ahead of the LDET and SIGN sampling clocks, tuned on the block bench
LDET_STAGES = 4
SIGN_STAGES = 6

# pump units of 10 uA: Ibase is 10 units, the B0..B3 steps 0.5, 1, 2 and 4, so that alpha stays
# near 0.17 while the ring's gain halves from band 0 to band 15
BASE_UNITS = 10
STEP_UNITS = [0.5, 1, 2, 4]
PMOS_UNIT = (4, 1)
NMOS_UNIT = (2, 1)

# preset divider, sixteen equal segments from VSS (node 0) to the top (node 16)
SEGMENTS = 16
PRESET_TAPS = {7: "TAPF", 8: "TAPM"}


def pfd():
    sheet = Sheet("pfd", columns=6, pitch_x=420, pitch_y=300)
    sheet.port("in", "REF FB WIN")
    sheet.port("out", "UP UPB DN DNB SIGN LDET")
    sheet.port("inout", "VDD VSS")
    sheet.note("Floorplan: one row of sky130_fd_sc_hd cells, 60 x 6 um: input flops at the west end, "
               "reset path in the middle, output drivers at the east end facing the pump.")

    # phase flops
    sheet.std("XFU", "dfrbp_1", "dfrbp for Q and Q_N from one latch",
              CLK="REF", D="VDD", RESET_B="RSTB", Q="QU", Q_N="QUB")
    sheet.std("XFD", "dfrbp_1", CLK="FB", D="VDD", RESET_B="RSTB", Q="QD", Q_N="QDB")

    # reset path
    sheet.row()
    sheet.std("XRN", "nand2_1", A="QU", B="QD", Y="RN0")
    sheet.std("XRD1", "inv_1", "reset delay, both pump halves fully on", A="RN0", Y="RN1")
    sheet.std("XRD2", "inv_1", A="RN1", Y="RN2")
    sheet.std("XRA", "and2_1", "window end clears both flops", A="RN2", B="WIN", X="RSTB")

    # output drivers, each flop output sees two equal inverter loads
    sheet.row()
    sheet.std("XOU", "inv_2", A="QUB", Y="UP")
    sheet.std("XOUB", "inv_2", A="QU", Y="UPB")
    sheet.std("XOD", "inv_2", A="QDB", Y="DN")
    sheet.std("XODB", "inv_2", A="QD", Y="DNB")
    sheet.std("XIU", "inv_1", "internal copies keep SIGN and LDET loads off UP and DN", A="QUB", Y="UPI")
    sheet.std("XIUB", "inv_1", A="QU", Y="UPIB")
    sheet.std("XID", "inv_1", A="QDB", Y="DNI")
    sheet.std("XIDB", "inv_1", A="QD", Y="DNIB")

    # sign arbiter and retiming flop
    sheet.row()
    sheet.std("XAU", "nand2_1", "cross-coupled pair decides which edge came first, no setup offset",
              A="UPI", B="ARD", Y="ARU")
    sheet.std("XAD", "nand2_1", A="DNI", B="ARU", Y="ARD")
    sheet.std("XAWU", "inv_1", A="ARU", Y="UWON")
    sheet.std("XAWD", "inv_1", A="ARD", Y="DWON")
    sheet.std("XSDU", "inv_1", "load match for the SIGN clock tap", A="UPI", Y="SCKU")
    previous = "DNI"
    for k in range(SIGN_STAGES):
        net = "SCK" if k == SIGN_STAGES - 1 else "SCK%d" % (k + 1)
        sheet.std("XSD%d" % (k + 1), "inv_1", "clock waits for the arbiter and the flop setup" if k == 0 else None,
                  A=previous, Y=net)
        previous = net
    sheet.std("XFS", "dfxtp_1", "retimes the arbiter on DN", CLK="SCK", D="UWON", Q="SIGN")

    # lock window, each edge samples the other one a fixed delay later
    sheet.row()
    previous_up, previous_down = "UPI", "DNI"
    for k in range(LDET_STAGES):
        net_up, net_down = "LU%d" % (k + 1), "LD%d" % (k + 1)
        sheet.std("XLU%d" % (k + 1), "inv_1", "four stages give about 65 ps with the flop setup" if k == 0 else None,
                  A=previous_up, Y=net_up)
        sheet.std("XLD%d" % (k + 1), "inv_1", A=previous_down, Y=net_down)
        previous_up, previous_down = net_up, net_down
    sheet.row()
    sheet.std("XFL1", "dfxtp_1", CLK=previous_up, D="DNI", Q="NEARU")
    sheet.std("XFL2", "dfxtp_1", CLK=previous_down, D="UPI", Q="NEARD")
    sheet.std("XLN", "nand2_1", "LDET = 1 when either edge was late", A="NEARU", B="NEARD", Y="LDET")

    # wire loads
    sheet.row()
    sheet.wire_cap("CW1", "UP", 6, "50 um met2 to the pump at 0.12 fF/um")
    sheet.wire_cap("CW2", "UPB", 6, "50 um met2 to the pump")
    sheet.wire_cap("CW3", "DN", 6, "50 um met2 to the pump")
    sheet.wire_cap("CW4", "DNB", 6, "50 um met2 to the pump")
    sheet.wire_cap("CW5", "RSTB", 3, "25 um met1 along the row")
    sheet.wire_cap("CW6", "QU", 2, "15 um met1")
    sheet.wire_cap("CW7", "QD", 2, "15 um met1")
    sheet.wire_cap("CW8", "UPI", 3, "25 um met1 to arbiter and flops")
    sheet.wire_cap("CW9", "DNI", 3, "25 um met1 to arbiter and flops")
    sheet.write()


def amplifier(sheet, tag, plus, minus, out):
    """Rail-to-rail transconductor: both pairs fold into mirrors, so the output can swing near both rails."""
    nw, nl = NMOS_UNIT
    pl = PMOS_UNIT[1]

    # nMOS pair
    sheet.row(title="amplifier %s: out follows (%s) - (%s)" % (tag, plus, minus))
    sheet.mos("M%sNT" % tag, "nfet_01v8", tag + "TN", "NBIAS", "VSS", "VSS", nw, nl, note="5 uA tail")
    sheet.mos("M%sN1" % tag, "nfet_01v8_lvt", tag + "PA", plus, tag + "TN", "VSS", 4, 1,
              note="lvt nMOS pair covers VCTRL above 0.7 V")
    sheet.mos("M%sN2" % tag, "nfet_01v8_lvt", tag + "PB", minus, tag + "TN", "VSS", 4, 1)
    sheet.mos("M%sPA" % tag, "pfet_01v8", tag + "PA", tag + "PA", "VDD", "VDD", 2, 1)
    sheet.mos("M%sPB" % tag, "pfet_01v8", tag + "PB", tag + "PB", "VDD", "VDD", 2, 1)
    sheet.mos("M%sPAO" % tag, "pfet_01v8", out, tag + "PA", "VDD", "VDD", 2, 1)
    sheet.mos("M%sPBM" % tag, "pfet_01v8", tag + "NC", tag + "PB", "VDD", "VDD", 2, 1)
    sheet.mos("M%sNC" % tag, "nfet_01v8", tag + "NC", tag + "NC", "VSS", "VSS", 1, 1)
    sheet.mos("M%sNCO" % tag, "nfet_01v8", out, tag + "NC", "VSS", "VSS", 1, 1)

    # pMOS pair
    sheet.row()
    sheet.mos("M%sPT" % tag, "pfet_01v8", tag + "TP", "IB", "VDD", "VDD", 2, pl, note="5 uA tail, half unit")
    sheet.mos("M%sP1" % tag, "pfet_01v8_lvt", tag + "NA", plus, tag + "TP", "VDD", 8, 0.5,
              note="lvt pMOS pair covers VCTRL below 1.1 V")
    sheet.mos("M%sP2" % tag, "pfet_01v8_lvt", tag + "NB", minus, tag + "TP", "VDD", 8, 0.5)
    sheet.mos("M%sNA" % tag, "nfet_01v8", tag + "NA", tag + "NA", "VSS", "VSS", 1, 1)
    sheet.mos("M%sNB" % tag, "nfet_01v8", tag + "NB", tag + "NB", "VSS", "VSS", 1, 1)
    sheet.mos("M%sNAO" % tag, "nfet_01v8", out, tag + "NA", "VSS", "VSS", 1, 1)
    sheet.mos("M%sNBM" % tag, "nfet_01v8", tag + "PC", tag + "NB", "VSS", "VSS", 1, 1)
    sheet.mos("M%sPC" % tag, "pfet_01v8", tag + "PC", tag + "PC", "VDD", "VDD", 2, 1)
    sheet.mos("M%sPCO" % tag, "pfet_01v8", out, tag + "PC", "VDD", "VDD", 2, 1)


def cp():
    pw, pl = PMOS_UNIT
    nw, nl = NMOS_UNIT
    sheet = Sheet("cp", columns=8, pitch_x=380, pitch_y=320)
    sheet.port("in", "UP UPB DN DNB IB B0 B1 B2 B3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CP_EN LOS VCP0 VCP1")
    sheet.port("inout", "VCTRL VDD VSS")
    sheet.note("Floorplan: 110 x 80 um. The 71 x 71 um MIM fills the east side with VCTRL on its top plate. "
               "West of it a 35 um column holds the pump legs (pMOS at the top, nMOS at the bottom), "
               "the steering switches in the middle next to the MIM, the two amplifiers and the trim DAC below, "
               "and the preset divider as a resistor strip along the south edge.")

    # enable and switch drive
    sheet.std("XENI", "inv_1", A="CP_EN", Y="CPENB")
    sheet.std("XEN", "nor2_1", A="CPENB", B="LOS", Y="EN")
    sheet.std("XENB", "inv_1", A="EN", Y="ENB")
    sheet.std("XGDN", "nand2_2", "pMOS to VCTRL, low while DN", A="DN", B="EN", Y="GDN")
    sheet.std("XGDD", "nor2_2", "pMOS to dummy, high while DN", A="DNB", B="ENB", Y="GDD")
    sheet.std("XGUP", "nor2_2", "nMOS to VCTRL, high while UP", A="UPB", B="ENB", Y="GUP")
    sheet.std("XGUD", "nand2_2", "nMOS to dummy, low while UP", A="UP", B="EN", Y="GUD")
    sheet.row()
    for k in range(4):
        sheet.std("XBP%d" % k, "nand2_1", A="B%d" % k, B="EN", Y="BP%d" % k)
        sheet.std("XBN%d" % k, "inv_1", A="BP%d" % k, Y="BN%d" % k)

    # pump legs, source side
    sheet.row(2)
    sheet.mos("MPB", "pfet_01v8", "PLB", "IB", "VDD", "VDD", pw, pl, mult=BASE_UNITS,
              note="Ibase: 10 units, add or remove units to move it")
    sheet.mos("MSPB", "pfet_01v8", "SP", "ENB", "PLB", "VDD", 4, 0.15, note="leg switch, opens with the pump off")
    for k, units in enumerate(STEP_UNITS):
        width, count = (pw * units, 1) if units < 1 else (pw, int(units))
        sheet.mos("MP%d" % k, "pfet_01v8", "PL%d" % k, "IB", "VDD", "VDD", width, pl, mult=count,
                  note="B%d: %g unit%s" % (k, units, "s" if units > 1 else ""))
        sheet.mos("MSP%d" % k, "pfet_01v8", "SP", "BP%d" % k, "PL%d" % k, "VDD", max(0.5, 0.4 * units), 0.15)

    # pump legs, sink side
    sheet.row()
    sheet.mos("MNB", "nfet_01v8", "NLB", "VBN", "VSS", "VSS", nw, nl, mult=BASE_UNITS,
              note="matched to the pMOS legs by the replica loop")
    sheet.mos("MSNB", "nfet_01v8", "SN", "EN", "NLB", "VSS", 2, 0.15)
    for k, units in enumerate(STEP_UNITS):
        width, count = (nw * units, 1) if units < 1 else (nw, int(units))
        sheet.mos("MN%d" % k, "nfet_01v8", "NL%d" % k, "VBN", "VSS", "VSS", width, nl, mult=count)
        sheet.mos("MSN%d" % k, "nfet_01v8", "SN", "BN%d" % k, "NL%d" % k, "VSS", max(0.42, 0.2 * units), 0.15)

    # steering switches
    sheet.row()
    sheet.mos("MSWDN", "pfet_01v8", "VCTRL", "GDN", "SP", "VDD", 6, 0.15, note="DN sources into VCTRL")
    sheet.mos("MSWDD", "pfet_01v8", "VDUM", "GDD", "SP", "VDD", 6, 0.15)
    sheet.mos("MSWUP", "nfet_01v8", "VCTRL", "GUP", "SN", "VSS", 3, 0.15, note="UP sinks from VCTRL")
    sheet.mos("MSWUD", "nfet_01v8", "VDUM", "GUD", "SN", "VSS", 3, 0.15)

    # replica branch at a tenth of Ibase
    sheet.row()
    sheet.mos("MPR", "pfet_01v8", "PLR", "IB", "VDD", "VDD", pw, pl, note="replica: one unit, 1/10 of Ibase")
    sheet.mos("MSPR", "pfet_01v8", "SPR", "VSS", "PLR", "VDD", 0.42, 0.15)
    sheet.mos("MSWR", "pfet_01v8", "VREP", "VSS", "SPR", "VDD", 0.6, 0.15, note="switches scaled 1/10")
    sheet.mos("MSWRN", "nfet_01v8", "VREP", "VDD", "SNR", "VSS", 0.42, 0.15)
    sheet.mos("MSNR", "nfet_01v8", "SNR", "VDD", "NLR", "VSS", 0.42, 0.15)
    sheet.mos("MNR", "nfet_01v8", "NLR", "VBN", "VSS", "VSS", nw, nl)
    sheet.mim("CCC", "VBN", "VREP", 27, 27, note="Miller cap around the replica sink, 1.4 pF, keeps the loop at 10 MHz")

    # amplifier tail bias
    sheet.row()
    sheet.mos("MPNB", "pfet_01v8", "NBIAS", "IB", "VDD", "VDD", pw, pl)
    sheet.mos("MNNB", "nfet_01v8", "NBIAS", "NBIAS", "VSS", "VSS", nw, nl, mult=2, note="5 uA per device")

    amplifier(sheet, "A1", "VREP", "VCTRL", "VBN")
    amplifier(sheet, "A2", "VCTRL", "VDUM", "VDUM")
    sheet.row()
    sheet.mos("MCDUM", "nfet_01v8", "VSS", "VDUM", "VSS", "VSS", 20, 8, note="dummy node reservoir, about 1.3 pF")

    # trim DAC, 12.5 nA LSB
    sheet.row(2)
    sheet.mos("MTR1", "nfet_01v8", "TREF", "NBIAS", "VSS", "VSS", 0.5, 3, note="about 0.4 uA from the 5 uA bias")
    sheet.mos("MTRD", "pfet_01v8", "TREF", "TREF", "VDD", "VDD", 0.5, 2, mult=32, note="32 LSB devices in the diode")
    sheet.mos("MTRS", "pfet_01v8", "TSNK", "TREF", "VDD", "VDD", 0.5, 2, mult=32)
    sheet.mos("MTND", "nfet_01v8", "TSNK", "TSNK", "VSS", "VSS", 0.5, 4, mult=4, note="L=4 so the sink holds at any VCTRL")
    sheet.mos("MTNO", "nfet_01v8", "TNL5", "TSNK", "VSS", "VSS", 0.5, 4, mult=4,
              note="TRIM5 sinks 32 LSB, two's complement")
    for k in range(6):
        sheet.std("XTE%d" % k, "nand2_1", A="TRIM%d" % k, B="EN", Y="TEB%d" % k)
        sheet.std("XTEI%d" % k, "inv_1", A="TEB%d" % k, Y="TE%d" % k)
    sheet.row()
    for k in range(5):
        sheet.mos("MTL%d" % k, "pfet_01v8", "TPL%d" % k, "TREF", "VDD", "VDD", 0.5, 2, mult=2 ** k,
                  note="LSB = one device" if k == 0 else None)
        sheet.mos("MTO%d" % k, "pfet_01v8", "VCTRL", "TEB%d" % k, "TPL%d" % k, "VDD", 0.42, 0.5)
        sheet.mos("MTD%d" % k, "pfet_01v8", "VDUM", "TE%d" % k, "TPL%d" % k, "VDD", 0.42, 0.5,
                  note="off or disabled legs run into VDUM" if k == 0 else None)
    sheet.mos("MTO5", "nfet_01v8", "VCTRL", "TE5", "TNL5", "VSS", 0.42, 0.5)
    sheet.mos("MTD5", "nfet_01v8", "VDUM", "TEB5", "TNL5", "VSS", 0.42, 0.5)

    # preset select, the divider draws current only while a preset is selected
    sheet.row(2)
    sheet.std("XV0I", "inv_1", A="VCP0", Y="VCP0B")
    sheet.std("XV1I", "inv_1", A="VCP1", Y="VCP1B")
    sheet.std("XV1B", "inv_1", A="VCP1B", Y="PFAST")
    sheet.std("XVMID", "nor2_1", A="VCP0B", B="VCP1", Y="PMID")
    sheet.std("XVMIDB", "inv_1", A="PMID", Y="PMIDB")
    sheet.std("XVOFF", "nor2_1", A="VCP0", B="VCP1", Y="POFF")
    sheet.std("XVON", "inv_1", A="POFF", Y="PON")

    # preset divider
    sheet.row()
    sheet.mos("MDEN", "pfet_01v8", "RTOP", "POFF", "VDD", "VDD", 4, 0.15, note="divider enable")

    def node(k):
        return "VSS" if k == 0 else "RTOP" if k == SEGMENTS else PRESET_TAPS.get(k, "RT%d" % k)

    for k in range(SEGMENTS, 0, -1):
        sheet.res("RR%d" % k, "res_high_po_0p35", node(k), node(k - 1), "VSS", 3.5,
                  note="16 equal segments of about 3.7 kohm, move a tap to move its preset, taps at 7/16 and 8/16"
                  if k == SEGMENTS else None)
    sheet.row()
    sheet.mos("MTGMN", "nfet_01v8", "PSEL", "PMID", "TAPM", "VSS", 2, 0.15, note="mid tap 0.90 V")
    sheet.mos("MTGMP", "pfet_01v8", "PSEL", "PMIDB", "TAPM", "VDD", 4, 0.15)
    sheet.mos("MTGFN", "nfet_01v8", "PSEL", "PFAST", "TAPF", "VSS", 2, 0.15, note="fast tap 0.79 V, a few % fast of any lock point in the band")
    sheet.mos("MTGFP", "pfet_01v8", "PSEL", "VCP1B", "TAPF", "VDD", 4, 0.15)
    sheet.mos("MTGON", "nfet_01v8", "VCTRL", "PON", "PSEL", "VSS", 2, 0.15, note="series gate, off with PSEL held at VDUM")
    sheet.mos("MTGOP", "pfet_01v8", "VCTRL", "POFF", "PSEL", "VDD", 4, 0.15)
    sheet.mos("MTGSN", "nfet_01v8", "VDUM", "POFF", "PSEL", "VSS", 0.42, 0.15)
    sheet.mos("MTGSP", "pfet_01v8", "VDUM", "PON", "PSEL", "VDD", 0.42, 0.15)

    # loop capacitor
    sheet.row()
    sheet.mim("CCL", "VCTRL", "VSS", 71, 71, note="loop capacitor, 10 pF, bottom plate to VSS")

    # wire loads
    sheet.row()
    sheet.wire_cap("CW1", "VCTRL", 12, "100 um met2 around the MIM at 0.12 fF/um")
    sheet.wire_cap("CW2", "SP", 4, "30 um met1 along the pMOS legs")
    sheet.wire_cap("CW3", "SN", 4, "30 um met1 along the nMOS legs")
    sheet.wire_cap("CW4", "VBN", 8, "60 um met1 over the nMOS legs")
    sheet.wire_cap("CW5", "IB", 10, "80 um met2 over the pMOS legs, tails and replica")
    sheet.wire_cap("CW6", "VDUM", 6, "50 um met1 to the steering and DAC switches")
    sheet.wire_cap("CW7", "VREP", 2, "15 um met1")
    sheet.wire_cap("CW8", "GDN", 2, "15 um met1")
    sheet.wire_cap("CW9", "GDD", 2, "15 um met1")
    sheet.wire_cap("CW10", "GUP", 2, "15 um met1")
    sheet.wire_cap("CW11", "GUD", 2, "15 um met1")
    sheet.wire_cap("CW12", "PSEL", 3, "25 um met1 from the divider strip")
    sheet.write()


if __name__ == "__main__":
    pfd()
    cp()
