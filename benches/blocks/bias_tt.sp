* bias outputs into consumer diodes, tt
.include build/corners/tt.spice
.include benches/blocks/bias_body.spice
.end
