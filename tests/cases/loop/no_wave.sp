deck that quits before it writes its waveform
v1 a 0 1
r1 a 0 1k
.tran 1n 10n
.control
run
quit
wrdata no_wave_wave.txt v(a)
.endc
.end
