* cb_bypass: MIM bypass at one end of a CB base strip
.subckt cb_bypass top gnd
* 0.34 pF, about 8 ohm at 60 GHz; with 15 to 25 pH of strip it resonates at 55 to 70 GHz
XC1 top gnd cap_cmim w=15u l=15u
.ends cb_bypass
