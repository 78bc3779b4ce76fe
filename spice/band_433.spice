* 433 MHz band: the carrier, the level of the band pin, and the lumped passives of the board and package
.param carrier=433e6
.param band_select=1

* gate coils, one a side, resonating the driver's input
* Tuned a little below resonance, so the gate node's inductive part cancels the 12 ohm of the
* 30.4 pF coupling caps and the input return loss is best balanced between ss_hot and ff_cold.
.param gate_coil=30n

* interstage transformer and its tuning capacitance
* The stack's input loss is about 3.5 kohm at 433 MHz against 0.76 kohm at 915 MHz. A secondary
* of five times the 915 MHz inductance lets that loss hold the loaded Q near 7 (13 at half the
* 915 MHz reactance, which rings for 10 ns), and the small primary sets the 915 MHz transimpedance.
* As at 915 MHz the tank peaks a little below the carrier with the die's capacitance about half of
* it, so the corners move the transimpedance of both bands alike.
* The driver's drains show negative conductance above 1.3 GHz. The 1 pF across the primary puts
* the resonance of its leakage inductance at 3.5 GHz, where the stack's gate resistor damps it,
* since a small primary alone left it near 7 GHz and undamped.
.param interstage_primary=3.9n interstage_secondary=100n interstage_coupling=0.75
.param interstage_primary_cap=1p interstage_secondary_cap=0.66p

* output match: rf choke, shunt C, series L and block C, at the 915 MHz reactances
* the shunt C also makes up the susceptance that the stack's 0.29 pF loses at 433 MHz
.param match_choke=46.5n match_shunt=5.92p match_series=26.4n match_block=42.3p
