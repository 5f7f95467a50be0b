* one vco bank unit, on and off, differential C and Q at 3.2 GHz, tt
.include build/corners/tt.spice
.include spice/vco.spice

* DIFFERENTIAL DRIVE AT THE TANK COMMON MODE
va outp 0 dc 1.0 ac 0.5
vb outn 0 dc 1.0 ac 0.5 180
vsw sw 0 {vdd}
vbias bias 0 0
xu outp outn sw bias 0 vco_bit units=1

.control
set num_threads=1
ac lin 1 3.2g 3.2g
let y = -i(va)
let con = imag(y)/(2*pi*3.2e9)
let qon = imag(y)/real(y)
print con qon
alter vsw dc=0
alter vbias dc=0.9
ac lin 1 3.2g 3.2g
let y = -i(va)
let coff = imag(y)/(2*pi*3.2e9)
let qoff = imag(y)/real(y)
print coff qoff
quit
.endc
.end
