output_stage bias point, no drive
.include ../circuits/output_stage.spice

* supply
Vsupply vcc 0 {vdd}

* reference at the stage density, as in the mirror
Iref vcc ref_c 0.6m
Xref ref_c ref_b 0 0 npn13G2 Nx=1
XRref_b bias ref_b 0 rppd w=0.5u l=94.25u
Ehelper bias 0 ref_c 0 1

* input transformer secondary, DC path only
Rsec_p bp ct 2
Rsec_n bn ct 2

* collectors from vcc through the next transformer's primary
Rpri_p vcc op 2
Rpri_n vcc on 2

* long range, base leg switched in
Xdut bp bn op on cbp cbn ct bias 0 0 vcc 0 0 vcc output_stage

.control
set num_threads=1
op
let ratio_p = v(cbp) / v(vcc)
let ratio_n = v(cbn) / v(vcc)
let current_ma = -1e3 * i(vsupply)
echo "supply_ma = $&current_ma"
echo "cb_base_ratio = $&ratio_p"
echo "cb_base_ratio = $&ratio_n"
.endc
.end
