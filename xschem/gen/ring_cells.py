#!/usr/bin/env python3
"""Ring cells: xschem/vco_stage and rmux (run from the repo root)."""

from schgen import Sheet

BANDS = 4


def vco_stage():
    sheet = Sheet("vco_stage", columns=5)
    sheet.port("in", "INP INN FFP FFN")
    sheet.port("out", "OUTP OUTN")
    sheet.port("in", "VCTRL B0 B1 B2 B3")
    sheet.port("inout", "VDD VSS")
    sheet.note("vco_stage: feed-forward differential delay cell with composite load, "
               "starved from VDD by VCTRL and band legs")
    sheet.note("floorplan sketch: 22 x 30 um, input pairs at the bottom, FF pair, latch and composite load above, "
               "tail and band legs in a row on top, outputs leave on met2 to the right")

    # primary and feed-forward pairs
    sheet.row(title="primary pair, L=0.3 for flicker, W set by the 900 MHz top at ss")
    sheet.mos("M1", "nfet_01v8", "OUTN", "INP", "VSS", "VSS", 11, 0.3)
    sheet.mos("M2", "nfet_01v8", "OUTP", "INN", "VSS", "VSS", 11, 0.3)
    sheet.mos("M3", "pfet_01v8", "OUTN", "FFP", "PS", "VDD", 16.5, 0.3,
              note="feed-forward pair, gates from two stages back,\nturns the pull-up on early")
    sheet.mos("M6", "pfet_01v8", "OUTP", "FFN", "PS", "VDD", 16.5, 0.3)

    # latch
    sheet.row(title="latch at 7/8 of the FF pair: at 1/3, and at 2/3 in the top bands, the halves drifted apart\n"
              "and the ring had a second, faster mode (see the design notes)")
    sheet.mos("M9", "pfet_01v8", "OUTN", "OUTP", "PS", "VDD", 14.5, 0.3)
    sheet.mos("M10", "pfet_01v8", "OUTP", "OUTN", "PS", "VDD", 14.5, 0.3)

    # composite load
    sheet.row()
    sheet.mos("M11", "pfet_01v8", "OUTN", "YN", "PS", "VDD", 2.75, 0.3,
              note="composite load, one per side: pMOS M11 whose gate is reached from the output through nMOS M7,\n"
                   "so Z = 1/gm11 + s Cgs11/(gm11 gm7). M7 is long (L=4) to put the zero gm7/Cgs11 near 0.3 GHz, "
                   "below the lowest band.\n"
                   "It is a load of its own beside the FF pair: an nMOS from the FF gate to the output ties\n"
                   "two stage outputs together and stopped the ring.\n"
                   "This is Fig. 2 of Low-Power High-Tuning Range CMOS Ring Oscillator VCOs (section II-A) "
                   "with M11 in the place of M3.")
    sheet.mos("M7", "nfet_01v8", "OUTN", "VDD", "YN", "VSS", 0.42, 4)
    sheet.mos("M12", "pfet_01v8", "OUTP", "YP", "PS", "VDD", 2.75, 0.3)
    sheet.mos("M8", "nfet_01v8", "OUTP", "VDD", "YP", "VSS", 0.42, 4)

    # tail, fixed and VCTRL parts
    sheet.row(gap=2, title="L=1 on every tail device: its flicker goes straight into frequency")
    sheet.mos("MF", "pfet_01v8", "PS", "VSS", "VDD", "VDD", 6.6, 1)
    sheet.mos("MV", "pfet_01v8_lvt", "PS", "VCTRL", "VDD", "VDD", 7.4, 1,
              note="MV lvt so that it still conducts near VCTRL = 1.45 V")

    # band legs
    sheet.row(title="band legs: B high switches in 2^k units of fixed plus VCTRL current\n"
              "main tail is about 3 units (fixed part 3.4, VCTRL part 2.2), so band 0 to 1 is the largest step")
    for k in range(BANDS):
        sheet.row()
        sheet.mos("MBN%d" % k, "nfet_01v8", "BB%d" % k, "B%d" % k, "VSS", "VSS", 0.42, 0.15)
        sheet.mos("MBP%d" % k, "pfet_01v8", "BB%d" % k, "B%d" % k, "VDD", "VDD", 0.84, 0.15)
        sheet.mos("MS%d" % k, "pfet_01v8", "LK%d" % k, "BB%d" % k, "VDD", "VDD", 6.2, 0.15, mult=2 ** k)
        sheet.mos("MF%d" % k, "pfet_01v8", "PS", "VSS", "LK%d" % k, "VDD", 1.93, 1, mult=2 ** k)
        sheet.mos("MV%d" % k, "pfet_01v8_lvt", "PS", "VCTRL", "LK%d" % k, "VDD", 3.3, 1, mult=2 ** k)

    # wire loads
    sheet.row()
    sheet.wire_cap("CWP", "OUTP", 10, "75 um met1/met2 at 0.13 fF/um\n(next stage, the stage after and a d2s tap)")
    sheet.wire_cap("CWN", "OUTN", 10, "75 um met1/met2 at 0.13 fF/um\n(next stage, the stage after and a d2s tap)")
    sheet.wire_cap("CWS", "PS", 5, "40 um met1 at 0.12 fF/um on the tail node", ground="VDD")
    sheet.write()


def aoi_half(sheet, tag, q, a, b, out, inverter_in, note=None):
    # pull-down (a & SELB) | (b & SEL), pull-up its complement
    sheet.row()
    sheet.mos("MNA1" + tag, "nfet_01v8", q, a, "NA" + tag, "VSS", 4, 0.15)
    sheet.mos("MNA2" + tag, "nfet_01v8", "NA" + tag, "SELB", "VSS", "VSS", 4, 0.15)
    sheet.mos("MNB1" + tag, "nfet_01v8", q, b, "NB" + tag, "VSS", 4, 0.15)
    sheet.mos("MNB2" + tag, "nfet_01v8", "NB" + tag, "SEL", "VSS", "VSS", 4, 0.15)
    sheet.mos("MIN" + tag, "nfet_01v8", out, inverter_in, "VSS", "VSS", 7, 0.15, note=note)

    sheet.row()
    sheet.mos("MPA1" + tag, "pfet_01v8", "U" + tag, a, "VDD", "VDD", 8, 0.15)
    sheet.mos("MPA2" + tag, "pfet_01v8", "U" + tag, "SELB", "VDD", "VDD", 8, 0.15)
    sheet.mos("MPB1" + tag, "pfet_01v8", q, b, "U" + tag, "VDD", 8, 0.15)
    sheet.mos("MPB2" + tag, "pfet_01v8", q, "SEL", "U" + tag, "VDD", 8, 0.15)
    sheet.mos("MIP" + tag, "pfet_01v8", out, inverter_in, "VDD", "VDD", 14, 0.15)


def rmux():
    sheet = Sheet("rmux", columns=5)
    sheet.port("in", "AP AN BP BN SEL SELB")
    sheet.port("out", "OUTP OUTN")
    sheet.port("inout", "VDD VSS")
    sheet.note("rmux: AOI22 select and an inverter on each side")
    sheet.note("floorplan sketch: 10 x 12 um beside stage 3, the two AOI halves mirrored, "
               "inverters at the output edge")

    # select halves
    sheet.row(title="two gate levels keep the mux non-inverting in common mode; with one level\n"
              "the ring latched with both halves low (see the design notes)\n"
              "SEL high and B low holds OUTP low and OUTN high, so the ring stops")
    aoi_half(sheet, "N", "QN", "AP", "BP", "OUTN", "QP",
             note="inverter sized for stage 1's primary pair plus stage 2's FF pair (about 60 fF with wire),\n"
                  "so that the mux delay comes near a stage's")
    aoi_half(sheet, "P", "QP", "AN", "BN", "OUTP", "QN")

    # wire loads
    sheet.row()
    sheet.wire_cap("CWQP", "QP", 2, "15 um met1 at 0.12 fF/um (crossed to the far inverter)")
    sheet.wire_cap("CWQN", "QN", 2, "15 um met1 at 0.12 fF/um (crossed to the far inverter)")
    sheet.wire_cap("CWP", "OUTP", 8, "60 um met2 at 0.13 fF/um\n(stage 1 inputs, stage 2 FF inputs)")
    sheet.wire_cap("CWN", "OUTN", 8, "60 um met2 at 0.13 fF/um\n(stage 1 inputs, stage 2 FF inputs)")
    sheet.write()


if __name__ == "__main__":
    vco_stage()
    rmux()
