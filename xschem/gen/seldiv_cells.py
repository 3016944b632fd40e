#!/usr/bin/env python3
"""Select generator cells: xschem/seldiv_dff and seldiv (run from the repo root)."""

from schgen import Sheet


def flop(sheet, name, data, clock, reset, q, qb, note=None):
    sheet.subcell(name, "seldiv_dff", note, D=data, CK=clock, RST=reset, Q=q, QB=qb, VDD="VDD", VSS="VSS")


def seldiv_dff():
    sheet = Sheet("seldiv_dff", columns=5)
    sheet.port("in", "D CK RST")
    sheet.port("out", "Q QB")
    sheet.port("inout", "VDD VSS")
    sheet.note("seldiv_dff: rising-edge TSPC flip-flop, reset active high")
    sheet.note("floorplan sketch: one row, input latch, precharge stage, output latch, Q inverter "
               "(about 7 x 3 um, abutting its neighbours in the counter row)")

    # input latch, transparent while CK is low
    sheet.mos("MP1", "pfet_01v8", "n1", "D", "VDD", "VDD", 0.84, 0.15)
    sheet.mos("MP2", "pfet_01v8", "A", "CK", "n1", "VDD", 0.84, 0.15)
    sheet.mos("MN1", "nfet_01v8", "A", "D", "VSS", "VSS", 0.42, 0.15)

    # precharge stage
    sheet.row()
    sheet.mos("MP3", "pfet_01v8", "n2", "CK", "VDD", "VDD", 0.84, 0.15)
    sheet.mos("MP3R", "pfet_01v8", "B", "RST", "n2", "VDD", 0.84, 0.15)
    sheet.mos("MN2", "nfet_01v8", "B", "A", "n3", "VSS", 1.2, 0.15,
              note="B falls fast enough that the output latch\nsees at most a shallow dip while it evaluates")
    sheet.mos("MN3", "nfet_01v8", "n3", "CK", "VSS", "VSS", 1.2, 0.15)
    sheet.mos("MNR", "nfet_01v8", "B", "RST", "VSS", "VSS", 0.42, 0.15,
              note="reset holds B low with the precharge cut, so QB sits high\n"
                   "and no clock phase can toggle it on release")

    # output latch, QB = not D
    sheet.row()
    sheet.mos("MP4", "pfet_01v8", "QB", "B", "VDD", "VDD", 2.0, 0.15,
              note="output latch sized to drive the SEL gate from QB in the window flop")
    sheet.mos("MN4", "nfet_01v8", "QB", "CK", "n4", "VSS", 1.0, 0.15)
    sheet.mos("MN5", "nfet_01v8", "n4", "B", "VSS", "VSS", 1.0, 0.15)

    # Q inverter
    sheet.row()
    sheet.mos("MPQ", "pfet_01v8", "Q", "QB", "VDD", "VDD", 0.84, 0.15,
              note="QB is the latch node itself, so a ripple stage costs two inversions\n"
                   "Q inverter trips low against the evaluate dip")
    sheet.mos("MNQ", "nfet_01v8", "Q", "QB", "VSS", "VSS", 0.64, 0.15)
    sheet.write()


def seldiv():
    sheet = Sheet("seldiv", columns=6, pitch_x=420, pitch_y=300)
    sheet.port("in", "CK3 CK1 REFC REFS NSEL0 NSEL1 NSEL2 INJ_EN ACQ LOS RSTB")
    sheet.port("out", "SEL SELB REFW FBW DIV MISS")
    sheet.port("inout", "VDD VSS")
    sheet.note("seldiv: select window, divide by N = 12 + NSEL, time-outs and MISS")
    sheet.note("floorplan sketch: two std-cell rows about 70 um long, the TSPC counter with its compare below, "
               "window flops, gates and output drivers above, the MIM ramp capacitor (10 x 10 um) at the right end "
               "(about 80 x 12 um)")

    # input buffers
    sheet.row(title="input buffers")
    sheet.std("XCKS", "inv_2", "own clock buffer for the SEL flop, nothing else on it", A="CK1", Y="CKS")
    sheet.std("XCKC", "inv_2", A="CK1", Y="CKC")
    sheet.std("XC3B", "inv_1", A="CK3", Y="CK3B")
    sheet.std("XRFB", "inv_1", "CK3 and REFC drive the same three gates, so both d2s copies see one load",
              A="REFC", Y="REFCB")
    sheet.mos("MC3P", "pfet_01v8", "CK3D", "CK3B", "VDD", "VDD", 0.42, 0.6,
              note="long-L inverter, the t_lock margin over d (about 60 ps at tt)")
    sheet.mos("MC3N", "nfet_01v8", "CK3D", "CK3B", "VSS", "VSS", 0.42, 0.6)
    sheet.mos("MRFP", "pfet_01v8", "RFD", "REFCB", "VDD", "VDD", 0.42, 0.6,
              note="dummy, matches the CK3D inverter on REFCB")
    sheet.mos("MRFN", "nfet_01v8", "RFD", "REFCB", "VSS", "VSS", 0.42, 0.6)
    sheet.std("XIRS", "inv_1", A="REFS", Y="REFSB")
    sheet.std("XLOS", "inv_1", A="LOS", Y="LOSB")
    sheet.std("XRSN", "inv_1", A="RSTB", Y="RSTN")
    sheet.std("XDIS", "nand3_1", A="INJ_EN", B="RSTB", C="LOSB", Y="DIS")
    sheet.std("XENI", "and2_1", A="INJ_EN", B="RSTB", X="ENI")
    sheet.std("XENB", "inv_1", A="ENI", Y="ENIB")
    sheet.wire_cap("CW1", "CKC", 4, "35 um met1 clock spine at 0.12 fF/um")
    sheet.wire_cap("CW2", "CKS", 1, "8 um met1 at 0.12 fF/um")

    # count of N - 2
    sheet.row(title="terminal count, N - 2 = 10 + NSEL")
    sheet.std("XT1", "inv_1", A="NSEL1", Y="T1")
    sheet.std("XT2", "xor2_1", A="NSEL2", B="NSEL1", X="T2")
    sheet.std("XT3", "nand2_1", A="NSEL2", B="NSEL1", Y="T3")
    sheet.std("XT4", "and2_1", A="NSEL2", B="NSEL1", X="T4")
    sheet.std("XE0", "xnor2_1", A="K0", B="NSEL0", Y="E0")
    sheet.std("XE1", "xnor2_1", A="K1", B="T1", Y="E1")
    sheet.std("XE2", "xnor2_1", A="K2", B="T2", Y="E2")
    sheet.std("XE3", "xnor2_1", A="K3", B="T3", Y="E3")
    sheet.std("XE4", "xnor2_1", A="K4", B="T4", Y="E4")
    sheet.std("XM1", "nand3_1", A="E0", B="E1", C="E2", Y="M1B")
    sheet.std("XM2", "nand2_1", A="E3", B="E4", Y="M2B")
    sheet.std("XM3", "nor2_1", A="M1B", B="M2B", Y="MATCH")
    sheet.wire_cap("CW3", "MATCH", 2, "15 um met1 at 0.12 fF/um")

    # ripple counter on the falling edges of CK1
    sheet.row(title="TSPC ripple counter, each stage clocked by the latch node of the one before")
    for stage in range(5):
        clock = "K%dB" % (stage - 1) if stage else "CKC"
        flop(sheet, "XC%d" % stage, "K%dB" % stage, clock, "CLR", "K%d" % stage, "K%dB" % stage)
    flop(sheet, "XP", "MATCH", "CKC", "VSS", "P", "PB", "P: high from the ring's edge N-1 to edge N")
    sheet.std("XAE", "nand2_1", A="ARM", B="ENI", Y="AEN")
    sheet.std("XCLR", "nand3_1", "P clears the count from edge N-1 and lets go just after edge N.\n"
              "A pending aligned start holds it clear, so the count starts at the aligned window",
              A="PB", B="RSTB", C="AEN", Y="CLR")
    sheet.wire_cap("CW4", "CLR", 5, "40 um met1 along the counter row at 0.12 fF/um")
    sheet.std("XDIV", "buf_2", A="K3", X="DIV")

    # window open
    sheet.row(title="window open on a falling edge of CK1, only while REFS is low")
    sheet.std("XG", "nor2_1", A="MISSQ", B="REFS", Y="G")
    sheet.std("XY", "a21o_1", A1="ARM", A2="REFSB", B1="SQD", X="YH")
    sheet.std("XDS", "a21o_1", "P enters at the last gate, the slow terms are set up ahead",
              A1="P", A2="G", B1="YH", X="DS")
    flop(sheet, "XS", "DS", "CKS", "RSTS", "SQ", "SQB",
         "SQ holds itself through a window, so only the reset ends it")
    sheet.std("XSN", "inv_1", A="SQ", Y="SQN")
    sheet.std("XSD", "inv_1", "SQ itself drives only the SEL gate", A="SQN", Y="SQD")
    sheet.std("XBD", "and4_1", A="P", B="MISSB", C="ARMB", D="REFS", X="BD")
    flop(sheet, "XB", "BD", "CKC", "RSTN", "BLK", "BLKB",
         "a window that cannot open because REFS is high counts as missed")

    # aligned start
    sheet.row(title="aligned start")
    sheet.std("XAD", "or2_1", A="MISSQ", B="ARM", X="AD")
    sheet.std("XAR", "nand2_1", A="SQD", B="AW", Y="ARMR")
    sheet.std("XA", "dfbbp_1", "armed while disabled, and on the first REFS fall after a miss",
              CLK="REFSB", D="AD", RESET_B="ARMR", SET_B="ENI", Q="ARM", Q_N="ARMB")
    sheet.std("XAW", "dlxtp_1", "AW: this window is the aligned one, pump held off", D="ARM", GATE="SQN", Q="AW")
    sheet.std("XLM", "nor2_1", A="ACQ", B="AW", Y="LOCKM")

    # window close
    sheet.row(title="window close")
    sheet.std("XHL", "o21a_1", "HL: CK3 has been low in this window", A1="CK3B", A2="HL", B1="SQD", X="HL")
    sheet.std("XRL", "o21a_1", "RL: REFC has been low in this window", A1="REFCB", A2="RL", B1="SQD", X="RL")
    sheet.std("XH3", "nand2_2", "H3 low: the ring's edge is in", A="CK3", B="HL", Y="H3")
    sheet.std("XRN", "nand2_2", "RN low: the reference edge is in", A="REFC", B="RL", Y="RN")
    sheet.std("XEL", "nand3_1", "t_lock: CK3 two inverters late, outside ACQ and the aligned window",
              A="CK3D", B="HL", C="LOCKM", Y="X2")
    sheet.std("XEX", "o211ai_1", "ENDX: the window has ended by both edges, t_lock or the ramp",
              A1="H3", A2="RN", B1="X2", C1="RXB", Y="ENDX")
    sheet.std("XEN", "o211ai_2", "END: as ENDX, or disabled. It drives the SEL gates directly",
              A1="H3", A2="RN", B1="X2", C1="NTD", Y="END")
    sheet.std("XRS", "or2_1", A="ENDX", B="DIS", X="RSTS")
    sheet.std("XMC", "or2_1", A="ENDX", B="BLK", X="MCK")
    flop(sheet, "XMF", "RN", "MCK", "ENIB", "MISSQ", "MISSB",
         "MISS takes 'no REFC edge' as the window ends")
    sheet.std("XMO", "buf_2", A="MISSQ", X="MISS")

    # ramp time-out
    sheet.row(title="ramp time-out, ACQ and aligned windows")
    sheet.std("XRU", "or2_1", "runs from the ring's edge in ACQ and aligned windows", A="H3", B="LOCKM", X="RUNB")
    sheet.std("XRG", "or2_1", A="RUNB", B="AW", X="RUNAB")
    sheet.mos("MRA", "pfet_01v8", "RX", "RUNB", "VDD", "VDD", 0.42, 0.75,
              note="source alone: the aligned window's T_ref/2 + 2 ns")
    sheet.mos("MRB", "pfet_01v8", "RX", "RUNAB", "VDD", "VDD", 0.42, 0.5, note="added in ACQ for t_acq")
    sheet.mos("MRD", "nfet_01v8", "RX", "RUNB", "VSS", "VSS", 0.42, 0.15, note="empties the ramp between windows")
    sheet.mim("CR", "RX", "VSS", 10, 10,
              note="MIM, 0.2 pF. Current sources and no resistor, so a deck's .ic cannot pull RX off")
    sheet.std("XRX1", "inv_1", A="RX", Y="RXB")
    sheet.std("XRX2", "inv_1", A="RXB", Y="ENDT")
    sheet.std("XNT", "nor2_1", A="ENDT", B="DIS", Y="NTD")

    # outputs
    sheet.row(title="outputs")
    sheet.std("XSO", "nor2_4", "SEL opens from the flop's latch node and closes from END, one gate each way",
              A="SQB", B="END", Y="SEL")
    sheet.std("XSO2", "nor2_2", A="SQB", B="END", Y="SELX")
    sheet.std("XSO3", "inv_4", A="SELX", Y="SELB")
    sheet.std("XWG", "nor2_1", "pump gate, low in the aligned window", A="SELB", B="AW", Y="WG")
    sheet.std("XRW", "and2_1", "REFW and FBW: one gate type, one load", A="REFC", B="WG", X="REFW")
    sheet.std("XFW", "and2_1", A="CK3", B="WG", X="FBW")
    sheet.wire_cap("CW5", "SEL", 3, "25 um met1 to the block edge at 0.12 fF/um")
    sheet.wire_cap("CW6", "SELB", 3, "25 um met1 to the block edge at 0.12 fF/um")
    sheet.wire_cap("CW7", "REFW", 2, "15 um met1 to the block edge at 0.12 fF/um")
    sheet.wire_cap("CW8", "FBW", 2, "15 um met1 to the block edge at 0.12 fF/um")
    sheet.wire_cap("CW9", "WG", 2, "15 um met1 at 0.12 fF/um")
    sheet.write()


if __name__ == "__main__":
    seldiv_dff()
    seldiv()
