# crossing_phase_margin, attempt 1

Change: an NMOS of 0.5 um / 1.25 um across each Rz, gate at VDD, and Rz lengthened from 4.5 um to 6.5 um and moved to the first-stage side of Cc (first-stage output, Rz with the NMOS across it, Cc, output), with Cc's bottom plate on the output. The NMOS's resistance falls where gm2 is high (cold, fast devices) and rises where it is low, so that the nulling zero follows the output pole; the rppd alone bounds Rz where the NMOS is weakest. The layout placed the two devices in one block beside Rz, and was clean in DRC and LVS.

Runs on the extracted cell (capacitance only): `signoff sim signoff/mdac-crossings.toml loop --corner slow_devices_fast_passives`, `signoff sim signoff/mdac.toml opamp` and `signoff sim signoff/mdac.toml settling`, and the loop deck as signoff writes it run again on the same extracted netlist at the other corners with a scratch script (not kept).

| Case | Result |
|---|---|
| loop, slow_devices_fast_passives / fast_hot_low | 62.1 / 62.8 degrees |
| loop, tt / slow_hot / fast_cold | 66.0 / 67.5 / 64.0 degrees |
| settling, slow_hot | 0.259 LSB (limit 0.15; 0.130 before the change) |
| opamp, slow_hot | no value: the output common mode still moved 69.8 mV a period after 80 periods |

Left out, because opamp_settling, which held, fails. The same order of Rz and Cc without the NMOS and with Rz at 4.5 um gave 0.260 LSB at slow_hot, so the order, not the NMOS, costs the settling.
