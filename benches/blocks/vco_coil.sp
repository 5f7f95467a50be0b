* ind_pi differential inductance and Q at 3.2 GHz
.include build/corners/tt.spice
.include spice/ind_pi.spice

* DIFFERENTIAL DRIVE
va a 0 dc 0 ac 0.5
vb b 0 dc 0 ac 0.5 180
xl a b ct 0 ind_pi

.control
set num_threads=1
ac lin 1 3.2g 3.2g
let z = 1/(-i(va))
let ldiff = imag(z)/(2*pi*3.2e9)
let qdiff = imag(z)/real(z)
print ldiff qdiff
ac dec 20 1g 20g
let z = 1/(-i(va))
let zi = imag(z)
meas ac fself when zi=0 fall=1
quit
.endc
.end
