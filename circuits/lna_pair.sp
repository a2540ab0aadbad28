* Cascode pair
.subckt lna_pair gp gn sp sn outp outn vg vdd vss

* input devices
* 150u in 30 fingers of 5u, the design script's input device. In the whole circuit at typ it
* runs at 1.33 mA with gm 17.9 mS, Vdsat 0.16 V and Vds 0.40 V (operating point of the
* calibrate bench's receive deck, run outside CI on commit a0002af).
XM1 d1p gp sp vss sg13_lv_nmos w=150u l=0.13u ng=30
XM2 d1n gn sn vss sg13_lv_nmos w=150u l=0.13u ng=30

* cascodes
* 1.5 times the inputs' width, which lowers their Vgs and leaves M1 and the tail their headroom
* at slow_cold, 1.08 V. At the inputs' width the tail had 37 mV above Vdsat there (headroom bench).
XM3 outp vdd d1p vss sg13_lv_nmos w=225u l=0.13u ng=45
XM4 outn vdd d1n vss sg13_lv_nmos w=225u l=0.13u ng=45

* gate-source MIM
* 20u x 20u, 0.60 pF. With Cgs it puts the input resonance below the band, which tilts the
* gain down across it. The search leaves the tank peak above f_cal, and this tilt brings the
* calibrated gain peak back near f_cal. The 18u first cut left it 58 MHz high at typ
* (calibrate at typ, run outside CI on commit 26545c8 of an earlier history, not kept in
* this repository).
XC1 gp sp cap_cmim w=20u l=20u
XC2 gn sn cap_cmim w=20u l=20u

* gate feeds
* 10 kohm keeps the bias path's noise and loading far below the 50 ohm source
XR1 gp vg vss rppd w=0.5u l=20u
XR2 gn vg vss rppd w=0.5u l=20u

.ends lna_pair
