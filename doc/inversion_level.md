# Inversion level of the pair

The pair devices (sg13_lv_nmos, L = 0.13 um, 320 um in 32 fingers of 10 um) carry about 0.8 mA each,
so they run at 2.5 uA/um. The gm/ID tables in [gmid_tables.md](gmid_tables.md), made by `tools/gmid.py`
from ngspice sweeps at VDS = 0.6 V, put that density at a gm/ID of about 20 /V at typical and 22 /V at
slow, which is moderate inversion near its weak end.

We chose it for three reasons.

- Start-up at slow needs n gm R/2 well above 1 on the smallest tank resistance (code 7, tune 0.1 V,
  about 280 ohm differential). At 0.8 mA a device, gm is about 17 mS (operating point at typical),
  so with n near 0.7 the small-signal loop gain is about 1.6 there and 2.2 at code 0.
- The current cannot grow instead. The drain swings about VDD, and the fast corner at code 0 and
  tune 1.1 V runs at 2.8 GHz, where the tank resistance is 1.3 times its mid-band value. The tail is
  held to 1.6 mA, so that the drain stays within 1.6 V of bulk there.
- Further into weak inversion (gm/ID 25) the device would be four times wider for 10% more gm. Its
  gate capacitance would then take a larger share of the divider and of the tank, and the bank
  would lose range.

The phase-noise side of the trade comes from the ISF estimate of the pnoise bench. It has not been
rerun at the neighbouring inversion levels yet.

| Density (uA/um) | gm/ID tt (1/V) | gm/ID slow (1/V) | W for 0.8 mA (um) |
|---|---|---|---|
| 0.7 | 25 | 27 | 1120 |
| 2.5 | 20 | 22 | 320 (chosen) |
| 6.4 | 15 | 17 | 125 |
