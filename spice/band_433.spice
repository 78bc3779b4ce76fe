* 433 MHz band: the carrier, the level of the band pin, and the lumped passives of the board and package
.param carrier=433e6
.param band_select=1

* gate coils, one a side, resonating the driver's input
.param gate_coil=31.7n

* interstage transformer and its winding capacitance
.param interstage_primary=21.1n interstage_secondary=42.3n interstage_coupling=0.75
.param interstage_primary_cap=21.1f interstage_secondary_cap=1.9p

* output match: rf choke, shunt C, series L and block C
.param match_choke=46.5n match_shunt=5.6p match_series=26.4n match_block=42.3p
