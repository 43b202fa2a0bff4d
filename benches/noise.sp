* lizard_vref: output noise density at 1 kHz
.include cells/lizard_vref.spice
* no KLU here: it breaks .noise
.include benches/fixture.spice

* start guess of the operating point at mid-code; its temperature is the run's own, below
.param guess_code=32 guess_offset=8 guess_supply={vdd} guess_temp=27
.include benches/start_guess.spice

vsupply supply 0 dc {vdd} ac 1
xbench supply vref vref_fixture code=32 supply={vdd}

.control
alterparam guess_temp=$temp
reset
op
* the last argument keeps each device's contribution, for the shares by block
noise v(vref) vsupply lin 1 1k 1k 1
setplot noise1
let vn_1k_nv = 1e9*onoise_spectrum
print vn_1k_nv
set filetype=ascii
write noise_contributions.raw
.endc
.end
