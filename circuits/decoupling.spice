* ------------------------------------------------------------------------------
* decoupling.spice   damped supply decoupling on VDDH and VDDL
* ------------------------------------------------------------------------------
* Each supply is decoupled to ground through a series triode NMOS whose channel
* resistance damps the bond-wire resonance. The kit's MOS models are
* quasi-static, so the channel resistance of a capacitor finger is not
* simulated. The 5 um gates keep that unsimulated part near 0.6 ohm for the
* VDDH array, against 5.6 ohm in the series device.
*
* The capacitor fingers are written with m rather than ng because the model
* puts its 35 ohm gate resistance once per instance, and the extracted netlist
* has one instance per finger.
*
* Footprint about 11,000 um2: the VDDH array of 156 fingers with its
* substrate ties and the two series devices. The VDDL MIM lies above the array.

.subckt decoupling vddh vddl vss

* VDDH, 35 pF
Xcap_h damp_h vddh damp_h vss sg13_hv_nmos w=10u  l=5u    ng=1  m=156 $ C >= L (I/dV)^2 = 34 pF for the 28 mA edge at ff, -20 C, 3.6 V
Xres_h damp_h vddh vss    vss sg13_hv_nmos w=250u l=0.45u ng=25       $ 5.6 ohm at tt, near sqrt(L/C) for 1 nH and 35 pF

* VDDL, 14 pF
Xmim_l vddl   damp_l      cap_cmim     w=66u  l=48u         m=3   $ fills the space above the VDDH array
Xres_l damp_l vddh vss    vss sg13_hv_nmos w=80u  l=0.45u ng=8        $ 17 ohm at tt, damping ratio 0.7 with the 2 nH VDDL and ground loop; gated from VDDH for 13 to 24 ohm at every corner

.ends decoupling
