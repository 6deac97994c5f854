* cb_bypass_damped: damped MIM bypass at one end of an output-stage CB base strip
.subckt cb_bypass_damped top gnd
* 1.4 pF, near series resonance with the drawn end strips
XC1 top damp cap_cmim w=30u l=30u
* About 3.3 ohm in series. The bypasses, their end strips and the output stage's
* cross capacitor form a loop that rang near 70 GHz with Q 20 (kick, extracted),
* and the strip between the bases rang near 30 GHz with the strips at half. More
* resistance here turns the driver's collectors apart in phase under mismatch.
XR1 damp gnd gnd rppd w=60u l=0.5u b=0
.ends cb_bypass_damped
