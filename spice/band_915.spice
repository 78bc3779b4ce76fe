* 915 MHz band: the carrier, the level of the band pin, and the lumped passives of the board and package
.param carrier=915e6
.param band_select=0

* gate coils, one a side, resonating the driver's input
.param gate_coil=15n

* interstage transformer and its tuning capacitance
* the stack's input loss of about 0.76 kohm sets the secondary's loaded Q, and with it the gain
.param interstage_primary=10n interstage_secondary=20n interstage_coupling=0.75
.param interstage_primary_cap=10f interstage_secondary_cap=0.9p

* output match: rf choke, shunt C, series L and block C
* the shunt C also resonates the choke and the stack's 0.29 pF
.param match_choke=22n match_shunt=2.65p match_series=12.5n match_block=20p
