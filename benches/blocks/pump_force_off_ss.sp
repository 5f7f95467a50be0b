* cp4 with force low: leakage and capacitance on out and vz, ss
.include build/corners/ss.spice
.include benches/blocks/pump_force_off_body.spice
.end
