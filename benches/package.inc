* ------------------------------------------------------------------------------
* package.inc   bond wires of the datasheet's package model
* ------------------------------------------------------------------------------
* 1 nH and 0.1 ohm a wire. Ground and VDDH take two wires each, because the
* load's charge leaves and returns through the pad wire, and with one wire each
* it pulled chip ground 0.36 V off board ground at ff_hot.

.subckt package vddh_b vddl_b vss_b pad_b vddh vddl vssc pad
Lh  vddh_b h1  1n
Rh  h1     vddh 0.1
Lh2 vddh_b h2  1n
Rh2 h2     vddh 0.1
Ll  vddl_b l1  1n
Rl  l1     vddl 0.1
Lg  vssc   g1  1n
Rg  g1     vss_b 0.1
Lg2 vssc   g2  1n
Rg2 g2     vss_b 0.1
Lp  pad    p1  1n
Rp  p1     pad_b 0.1
.ends package
