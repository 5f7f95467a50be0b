* bias outputs into consumer diodes, ff
.include build/corners/ff.spice
.include benches/blocks/bias_body.spice
.end
