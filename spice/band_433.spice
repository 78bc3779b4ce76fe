* 433 MHz band: the carrier, the level of the band pin, and the lumped passives of the board and package
.param carrier=433e6
.param band_select=1

* gate coils, one a side, at the driver's input
* Smaller than the coils that would resonate the input, so the gate node keeps an inductive part
* that cancels the 12 ohm of the 30.4 pF coupling caps. 30 nH balances the input return loss
* between ss_hot and ff_cold.
.param gate_coil=30n

* interstage transformer and its tuning capacitance
* The secondary keeps the 915 MHz reactance, since a larger one raises the impedance behind the
* stack's gate until the stack's output reflects gain near 400 MHz (K below zero at 100 nH). The
* stack's input loss is about 3.5 kohm at 433 MHz against 0.76 kohm at 915 MHz, so the loaded Q is
* about 12 against 6.4, and the small primary brings the transimpedance to the stack's bottom gate
* back to its 915 MHz value.
* The driver's drains show negative conductance above 1.3 GHz. The 1 pF across the primary puts
* the resonance of its leakage inductance at 3.4 GHz, where the stack's gate resistor damps it.
.param interstage_primary=4.2n interstage_secondary=42n interstage_coupling=0.75
.param interstage_primary_cap=1p interstage_secondary_cap=2.45p

* output match: rf choke, shunt C, series L and block C, at the 915 MHz reactances
* the shunt C also makes up the susceptance that the stack's 0.29 pF loses at 433 MHz
.param match_choke=46.5n match_shunt=5.92p match_series=26.4n match_block=42.3p
