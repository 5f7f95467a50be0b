* cp4 with force low: leakage and capacitance on out and vz, ff
.include build/corners/ff.spice
.include benches/blocks/pump_force_off_body.spice
.end
