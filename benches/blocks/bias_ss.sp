* bias outputs into consumer diodes, ss
.include build/corners/ss.spice
.include benches/blocks/bias_body.spice
.end
