* aubade_chirp: two-stage 60 GHz driver with its leaf cells
.include cb_bypass.spice
.include cb_bypass_damped.spice
.include driver_stage.spice
.include output_stage.spice
.include bias_mirror.spice
.include top_level.spice
