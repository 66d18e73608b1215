.subckt vco_buf inp inn outp outn vdda vss
* followers
xqp vdda inp followp vss npn13G2 Nx=2 ; two emitters keep the peak charging current out of high injection
xqn vdda inn follown vss npn13G2 Nx=2

* level shift
* the bypass capacitor carries the clock, so the resistor only sets the common mode
xrlp followp outp vss rppd w=4u l=1.6u ; about 120 ohm, 0.15 v at 1.25 ma
xrln follown outn vss rppd w=4u l=1.6u
xclp followp outp cap_cmim w=16u l=16u ; 390 ff, 25 ohm at 16 ghz
xcln follown outn cap_cmim w=16u l=16u

* sinks, 1.25 ma a side
* each sink base is also driven from the opposite tank node, so the sink pulls hardest on the falling edge
xqsp outp sinkbasep sinkp vss npn13G2 Nx=5 ; five times the reference device
xqsn outn sinkbasen sinkn vss npn13G2 Nx=5
xrsp sinkp vss vss rppd w=5u l=1.45u ; 80 ohm, a fifth of the reference emitter resistor
xrsn sinkn vss vss rppd w=5u l=1.45u
xcsp inn sinkbasep cap_cmim w=4u l=4u ; 25 ff, larger values pulled the common mode below 1.45 v at the fast corner
xcsn inp sinkbasen cap_cmim w=4u l=4u
xrbp sinkbase sinkbasep vss rppd w=0.5u l=4u ; 2 kohm, isolates the drive from the shared bias
xrbn sinkbase sinkbasen vss rppd w=0.5u l=4u

* sink reference
xrref vdda refbase vss rppd w=2u l=47u ; 6.1 kohm for 0.25 ma
xqref refbase refbase refemit vss npn13G2 Nx=1 ; reference diode
xrre refemit vss vss rppd w=2u l=3u ; 400 ohm degeneration
xrsf refbase sinkbase vss rppd w=1u l=8u ; 2 kohm with xcsf filters the bias
xcsf sinkbase vss cap_cmim w=20u l=20u ; 600 ff

* wiring
xwp followp vss cparasitic c=5f
xwn follown vss cparasitic c=5f
xwop outp vss cparasitic c=10f
xwon outn vss cparasitic c=10f
.ends vco_buf
