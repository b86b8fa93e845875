* the vsat example of the BSIM3v3 Manual, Appendix D, at Leff 0.5 um and Weff 10 um
.model vsat_microns nmos level=54 version=4.5 binunit=1 vsat=1e5 lvsat=1e4 wvsat=2e4 pvsat=3e4
+ lint=0 wint=0 ll=0 lw=0 lwl=0 wl=0 ww=0 wwl=0 xl=0 xw=0
.model vsat_default nmos level=54 version=4.5 vsat=1e5 lvsat=1e4 wvsat=2e4 pvsat=3e4
+ lint=0 wint=0 ll=0 lw=0 lwl=0 wl=0 ww=0 wwl=0 xl=0 xw=0
.model vsat_metres nmos level=54 version=4.5 binunit=0 vsat=1e5 lvsat=1e-2 wvsat=2e-2 pvsat=3e-8
+ lint=0 wint=0 ll=0 lw=0 lwl=0 wl=0 ww=0 wwl=0 xl=0 xw=0

* plain cards without binning terms, the second 0.1% faster
.model vsat_plain nmos level=54 version=4.5 vsat=1.28e5
+ lint=0 wint=0 ll=0 lw=0 lwl=0 wl=0 ww=0 wwl=0 xl=0 xw=0
.model vsat_faster nmos level=54 version=4.5 vsat=1.28128e5
+ lint=0 wint=0 ll=0 lw=0 lwl=0 wl=0 ww=0 wwl=0 xl=0 xw=0
