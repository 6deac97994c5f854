* cb_bypass: MIM bypass at one end of a CB base strip
.subckt cb_bypass top gnd
* 1.4 pF. With the drawn strips of 3 to 5 pH it resonates at 60 to 80 GHz, so the
* CB base sees under 1 ohm in band. A capacitive base makes the CB collector resistance
* negative, and 0.34 pF on 4.5 pH took mu to 0.66 at tt.
XC1 top gnd cap_cmim w=30u l=30u
.ends cb_bypass
