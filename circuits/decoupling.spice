* ------------------------------------------------------------------------------
* decoupling.spice   damped supply decoupling on VDDH and VDDL
* ------------------------------------------------------------------------------
* Each supply is decoupled to ground through a series triode NMOS whose channel
* resistance damps the bond-wire resonance. The kit's MOS models are
* quasi-static, so the channel resistance of a capacitor finger is not
* simulated. The 5 um gates keep that unsimulated part near 0.6 ohm for the
* VDDH array.
*
* The model puts a gate resistance in every instance, 35 ohm plus the gate's
* own sheet part, which comes to 67 ohm for a 97.5 um finger. The extracted
* netlist has one instance per finger, and every instance costs time in each
* extracted run, so the array is 16 wide fingers written with m. Together
* they add 4.2 ohm in series with Xres_h, which is sized for the remainder.
*
* Footprint about 11,000 um2: two rows of eight capacitor fingers between
* substrate tie columns, with Xres_h beside the lower row and Xres_l beside
* the upper one. The VDDL MIM lies above the array.

.subckt decoupling vddh vddl vss

* VDDH, 35 pF
Xcap_h damp_h vddh damp_h vss sg13_hv_nmos w=97.5u  l=5u    ng=1  m=16 $ C >= L (I/dV)^2 = 34.8 pF for the 28 mA edge at ff, -20 C, 3.6 V, 1 nH, 150 mV
Xres_h damp_h vddh vss    vss sg13_hv_nmos w=487.5u l=0.45u ng=5       $ 2.8 ohm at tt, 6.7 ohm with the capacitor gates, near sqrt(L/C) for the 2 nH loop

* VDDL, 14 pF
Xmim_l vddl   damp_l      cap_cmim     w=66u    l=48u         m=3      $ fills the space above the VDDH array
Xres_l damp_l vddh vss    vss sg13_hv_nmos w=80u    l=0.45u ng=2       $ 17 ohm at tt, damping ratio 0.7 with the 2 nH VDDL and ground loop; gated from VDDH for 13 to 24 ohm at every corner

.ends decoupling
