deck that writes its waveform
v1 a 0 pulse(0 1 1n 1n 1n 3n 10n)
r1 a 0 1k
.tran 0.1n 20n
.control
run
set wr_singlescale
set wr_vecnames
wrdata with_wave_wave.txt v(a)
quit
.endc
.end
