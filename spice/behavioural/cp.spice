* Behavioural pump: Icp = ibase + code * istep, the trim DAC, presets through 5 kohm, 10 pF.
.subckt cp UP UPB DN DNB IB B0 B1 B2 B3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CP_EN LOS VCP0 VCP1
+ VCTRL VDD VSS ibase=100e-6 istep=10e-6 vmid=0.9 vfast=0.45 cloop=10e-12 ileak=0

* digital inputs as 0 or 1
bon on 0 v = u(v(CP_EN) - v(VDD)/2) * (1 - u(v(LOS) - v(VDD)/2))
bcode code 0 v = u(v(B0) - v(VDD)/2) + 2 * u(v(B1) - v(VDD)/2) + 4 * u(v(B2) - v(VDD)/2) + 8 * u(v(B3) - v(VDD)/2)
btrim trim 0 v = u(v(TRIM0) - v(VDD)/2) + 2 * u(v(TRIM1) - v(VDD)/2) + 4 * u(v(TRIM2) - v(VDD)/2)
+ + 8 * u(v(TRIM3) - v(VDD)/2) + 16 * u(v(TRIM4) - v(VDD)/2) - 32 * u(v(TRIM5) - v(VDD)/2)

* pump, trim and leakage into the loop capacitor (UP pulls VCTRL down)
bpump VCTRL VSS i = v(on) * (ibase + v(code) * istep) * (u(v(UP) - v(VDD)/2) - u(v(DN) - v(VDD)/2))
+ - v(on) * v(trim) * 1e-4 * (ibase + v(code) * istep) + ileak
cloop VCTRL VSS {cloop}

* presets
bpre VCTRL VSS i = (v(VCTRL) - (u(v(VCP1) - v(VDD)/2) * vfast + (1 - u(v(VCP1) - v(VDD)/2)) * vmid))
+ / 5e3 * max(u(v(VCP1) - v(VDD)/2), u(v(VCP0) - v(VDD)/2))
.ends cp
