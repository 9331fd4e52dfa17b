* Tank coil
.subckt coil p n ct
* 2 nH differential with Q = 10 at 2.4 GHz, split at the centre tap
Lp p mid_p 1n            $ half of the 2 nH differential coil
Rp mid_p ct 1.51         $ 1.51 ohm sets Q = 10 at 2.4 GHz
Ln n mid_n 1n            $ half of the 2 nH differential coil
Rn mid_n ct 1.51         $ 1.51 ohm sets Q = 10 at 2.4 GHz
.ends coil
