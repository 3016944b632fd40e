* cp with the two-input preset, as the first cut has it, and the coded preset
.subckt cp UP UPB DN DNB IB B0 B1 B2 B3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CP_EN LOS VCP0 VCP1 VCTRL VDD VSS
.ends cp
.subckt cp_coded UP UPB DN DNB IB B0 B1 B2 B3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CP_EN LOS PRESET_EN PRESET0 PRESET1 PRESET2 VCTRL VDD VSS
.ends cp_coded
.subckt cp_odd UP UPB DN DNB IB B0 B1 B2 B3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CP_EN LOS BOOST VCTRL VDD VSS
.ends cp_odd
