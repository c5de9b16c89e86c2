* Differential tank coil
.subckt coil p n
* 0.978 nH sets the bands midway between the fast corner's top and the ss corners' bottom
.param inductance=0.978n reference_frequency=5g

* series branch, loss set by the corner's coil Q at 5 GHz
lseries p middle {inductance}
rseries middle n {2*3.14159265*reference_frequency*inductance/coil_q} $ 3.14 ohm at Q = 10

* oxide and substrate at each end
* The substrate returns to the global ground because the coil has no substrate port.
coxp p substratep 25f $ half the winding's oxide capacitance
rsubp substratep 0 500 $ lightly doped substrate under a patterned shield
coxn n substraten 25f
rsubn substraten 0 500

.ends coil
