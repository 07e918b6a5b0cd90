RC thermal noise of 10 kOhm and 1 pF
V1 in 0 dc 0 ac 1
R1 in out 10k
C1 out 0 1p
.option sparse
.temp 27
.control
noise v(out) V1 dec 50 1k 10g
setplot noise1
wrdata rc_noise.txt onoise_spectrum
quit
.endc
.end
