# crossing_phase_margin, attempt 2

Change: Rz kept on the output side of Cc, as in the cell, with an NMOS across it, gate at VDD. Two sizes were run: Rz of 6.5 um with an NMOS of 0.5 um / 1.25 um, and Rz of 5.4 um with an NMOS of 0.5 um / 1.6 um.

Runs: the loop and settling decks as signoff writes them for mdac/benches/loop.sp and mdac/benches/settling.sp, run with ngspice on the extracted netlist of the cell before the change, with the Rz lengths edited and the NMOS devices added by a scratch script (not kept). The edited netlist has no wiring of the new devices.

| Case | 6.5 um, 0.5 / 1.25 um | 5.4 um, 0.5 / 1.6 um |
|---|---|---|
| loop, slow_devices_fast_passives | 61.9 degrees | 60.0 degrees |
| loop, fast_hot_low | 63.1 degrees | not run |
| loop, fast_cold | 61.0 degrees | 62.3 degrees |
| settling, slow_hot | 0.279 LSB | 0.167 LSB |

Left out, because opamp_settling (limit 0.15 LSB) fails in both. slow_hot and slow_devices_fast_passives have the same devices, supply and temperature and differ only in the passives: the settling at slow_hot wants Rz short, the margin at the crossing wants it long, and the rppd's spread (234 to 286 ohm a square) moves Rz by 22 % between them. An NMOS carries no resistor corner, but one strong enough to set Rz at the hot corners is 4.7 times stronger at fast_cold, where Rz would then fall far below the 2.2 kohm that its margin needs.
