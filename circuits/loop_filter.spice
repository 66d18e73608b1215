.subckt loop_filter vctrl vss

* zero
xr vctrl mid vss rppd w=1.5u l=25.1u b=0
* four 78 um squares give 36.5 pF
xc1a mid vss cap_cmim w=78u l=78u
xc1b mid vss cap_cmim w=78u l=78u
xc1c mid vss cap_cmim w=78u l=78u
xc1d mid vss cap_cmim w=78u l=78u

* ripple pole, less the vctrl loading of pump, comparator and varactors
xc2 vctrl vss cap_cmim w=30.7u l=30.7u

.ends loop_filter
