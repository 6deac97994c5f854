* cb_bypass: MIM bypass at one end of a CB base strip
.subckt cb_bypass top gnd
* 0.33 pF, 5 ohm at 60 GHz, series resonance with the strip near 60 GHz
XC1 top gnd cap_cmim w=15u l=15u
.ends cb_bypass
