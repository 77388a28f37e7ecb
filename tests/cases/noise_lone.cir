noise of a lone 600 ohm source into a noiseless buffer
vs in 0 dc 0 ac 1
rs in a 600
ebuffer out 0 a 0 1
rload out 0 1k noisy=0
.control
noise v(out) vs dec 40 100k 10meg
setplot noise1
wrdata spectrum.txt inoise_spectrum
.endc
.end
