# crossing_phase_margin, attempt 3 (kept)

Change: Rz lengthened from 4.5 um to 5.2 um, on the output side of Cc, with an NMOS of 0.5 um / 2 um across it, gate at VDD (MZP and MZN). The layout places both devices in one block beside Rz. Rz with the NMOS across it reads 2.59 / 3.00 / 2.19 kohm at tt / slow_hot / fast_cold in the sizing's operating point.

Runs on the extracted cell (capacitance only): `signoff run signoff/mdac-ota-crossings.toml` for the two crossings, `signoff sim signoff/mdac-crossings.toml loop --corner slow_devices_fast_passives` for the netlist, and the loop, opamp and settling decks as signoff writes them run again on that netlist at the other corners with a scratch script (not kept).

| Case | Before | After |
|---|---|---|
| loop, slow_devices_fast_passives | 57.97 degrees | 59.4 degrees |
| loop, fast_hot_low | 59.94 degrees | 61.0 degrees |
| loop, tt / slow_hot / fast_cold | 64.8 / 64.6 / 62.4 degrees | 64.1 / 65.5 / 61.8 degrees |
| loop, fast devices with slow passives | 60.2 degrees | 60.5 degrees |
| settling, tt / slow_hot / fast_cold | 0.007 / 0.130 / 0.003 LSB | 0.030 / 0.136 / 0.013 LSB |
| opamp input common-mode error, slow_hot | 10.75 mV | 11.0 mV |

Kept: every row that held still holds, fast_hot_low now meets 60 degrees, and the listed miss of the opamp bench at slow_hot moves by 2.5 %. slow_devices_fast_passives stays 0.6 degrees short, for the reason in attempt 2.
