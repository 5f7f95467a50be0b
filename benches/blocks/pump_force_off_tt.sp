* cp4 with force low: leakage and capacitance on out and vz, tt
.include build/corners/tt.spice
.include benches/blocks/pump_force_off_body.spice
.end
