.subckt cml_div2 inp inn outp outn vdda vss itail=4m

* sizing from the tail current
* itail is the sum of both latch tails, the reference adds itail/16 and the followers itail/5
.param ilatch='itail/2'
.param rload='0.3/ilatch'
.param wload='max(1u, ilatch*1m)'
.param nsw='itail>3m ? 2 : 1'
.param ntail=8
.param iref='ilatch/ntail'
.param rdegen='0.15/ilatch'
.param wdegen='2*wload'
.param ief='itail/10'

* bias reference
* every rppd length takes off the 70 ohm um of its two heads
xrref vdda bref vss rppd w=1u l='((2.5-0.9-0.15)/iref-70)/260*1u' ; sets iref from vdda
xqref bref bref eref vss npn13G2 Nx=1 ; unit device of the 1:8 mirror
xreref eref vss vss rppd w=1u l='(rdegen*ntail-70)/260*1u' ; same 0.15 v degeneration as the tails

* master latch
* a noiseless run holds both latches balanced, so every bench kicks mp with a small current at t = 0
xrmp vdda mp vss rppd w=wload l='(rload-70e-6/wload)/260*wload' ; 300 mv swing, 1 ma per um
xrmn vdda mn vss rppd w=wload l='(rload-70e-6/wload)/260*wload'
xqma mp sp mtrack vss npn13G2 Nx=nsw ; about 1 ma per emitter, near peak ft
xqmb mn sn mtrack vss npn13G2 Nx=nsw
xqmh1 mn mp mhold vss npn13G2 Nx=nsw ; matches the track pair
xqmh2 mp mn mhold vss npn13G2 Nx=nsw
xqmc1 mtrack inp mtail vss npn13G2 Nx=nsw ; carries the whole latch current
xqmc2 mhold inn mtail vss npn13G2 Nx=nsw
xqmt mtail bref emt vss npn13G2 Nx=ntail ; 8 times the reference device
xremt emt vss vss rppd w=wdegen l='(rdegen-70e-6/wdegen)/260*wdegen' ; 0.15 v degeneration

* slave latch
xrsp vdda sp vss rppd w=wload l='(rload-70e-6/wload)/260*wload'
xrsn vdda sn vss rppd w=wload l='(rload-70e-6/wload)/260*wload'
xqsa sn mp strack vss npn13G2 Nx=nsw
xqsb sp mn strack vss npn13G2 Nx=nsw
xqsh1 sn sp shold vss npn13G2 Nx=nsw
xqsh2 sp sn shold vss npn13G2 Nx=nsw
xqsc1 strack inn stail vss npn13G2 Nx=nsw
xqsc2 shold inp stail vss npn13G2 Nx=nsw
xqst stail bref est vss npn13G2 Nx=ntail
xrest est vss vss rppd w=wdegen l='(rdegen-70e-6/wdegen)/260*wdegen'

* output followers
* the follower drop puts the output common mode at 1.45 to 1.65 v, where the next clock pair expects it
xqefp vdda sp outp vss npn13G2 Nx=2 ; low current density lifts the output common mode
xqefn vdda sn outn vss npn13G2 Nx=2
xrefp outp vss vss rppd w=1u l='(1.5/ief-70)/260*1u' ; itail/10 at 1.5 v
xrefn outn vss vss rppd w=1u l='(1.5/ief-70)/260*1u'

* wire loads
xcmp mp vss cparasitic c=4f
xcmn mn vss cparasitic c=4f
xcsp sp vss cparasitic c=5f
xcsn sn vss cparasitic c=5f
xcop outp vss cparasitic c=8f
xcon outn vss cparasitic c=8f
.ends cml_div2
