matched 6 dB pi attenuator at 85 C
.temp 85
vrf source 0 dc 0 ac 1
rsource source in 50 noisy=0
rshunt_in in 0 150.48
rseries in out 37.35
rshunt_out out 0 150.48
rload out 0 50 noisy=0
.control
set num_threads=1
noise v(out) vrf lin 3 2.43g 2.45g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
