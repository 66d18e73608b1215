.subckt loop_filter vctrl vss

* zero, 3.62 kohm
xr vctrl mid vss rppd w=1.5u l=20.8u b=0
* four 85.6 um squares give 44.0 pf
xc1a mid vss cap_cmim w=85.6u l=85.6u
xc1b mid vss cap_cmim w=85.6u l=85.6u
xc1c mid vss cap_cmim w=85.6u l=85.6u
xc1d mid vss cap_cmim w=85.6u l=85.6u

* ripple pole, 1.83 pf less the vctrl loading of pump, comparator, varactors and wire
xc2 vctrl vss cap_cmim w=31.4u l=31.4u

* wire load
xwmid mid vss cparasitic c=20f

.ends loop_filter
