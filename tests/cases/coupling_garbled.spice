* coupling_garbled.spice  a capacitor value that is no number
.subckt column_pair wl0 vdd vss
Cw0 xcol0_blb xcol1_bl 1.5e-15
Cw1 xcol0_blb vss 9e-15
Cw2 xcol1_bl vss 8e-1S
.ends
