* cells with the sampler between two other subcircuits
.subckt isobuf inp inn outp outn vbias vdd vss
XC1 vsp vss cap_cmim w=20e-6 l=20e-6 m=1
.ends
.subckt sampler inp inn clk_s clk_sb vsp vsn vdd
+ vss
XCS1 vsp vss cap_cmim w=6e-6 l=6e-6 m=1
XCS2 vsn vss cap_cmim w=6e-6 l=6e-6 m=1
XCD1 dp vss cap_cmim w=6u l=6u m=1
.ends
.subckt gm vsp vsn pul vctrl ibias vdd vss
XC2 vsp vss cap_cmim w=9e-6 l=9e-6 m=1
.ends
