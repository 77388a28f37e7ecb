noise of a 600 ohm source with an equal resistor added in series
vs in 0 dc 0 ac 1
rs in a 600
radded a b 600
ebuffer out 0 b 0 1
rload out 0 1k noisy=0
.control
noise v(out) vs dec 40 100k 10meg
setplot noise1
wrdata spectrum.txt inoise_spectrum
.endc
.end
