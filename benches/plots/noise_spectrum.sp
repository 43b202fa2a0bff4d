* lizard_vref: output noise spectrum for the datasheet, and its 0.1 to 10 Hz total
.include cells/lizard_vref.spice
.include benches/fixture.spice

* start guess of the operating point at mid-code; its temperature is the run's own, below
.param guess_code=32 guess_offset=8 guess_supply={vdd} guess_temp=27
.include benches/start_guess.spice

vsupply supply 0 dc {vdd} ac 1
xbench supply vref vref_fixture code=32 supply={vdd}

* no KLU: it breaks .noise
.control
alterparam guess_temp=$temp
reset
op
noise v(vref) vsupply dec 10 0.1 100k
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
let vn_1k_nv = 1e9*onoise_spectrum[40]
let frequency_1k = frequency[40]
print frequency_1k vn_1k_nv
noise v(vref) vsupply dec 20 0.1 10
setplot noise4
let noise_band_uv = 1e6*onoise_total
print noise_band_uv
.endc
.end
