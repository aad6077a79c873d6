# Phase-noise attempts

The specification asks for at most -108 dBc/Hz at 1 MHz offset at every corner, and sets -115 dBc/Hz
as a stretch goal at typical. Each attempt below is one change and the figure of the ISF estimate
(`pn_1mhz_dbc`, the worse of codes 0 and 7 at VTUNE 0.6 V) that it gave. Every run was
`signoff sim signoff/lirano.toml pnoise --corner tt` on the schematic core, on 2026-12-24. The parts are
the per-source terms that the bench writes to pnoise.json.

| Attempt | Change | pn_1mhz_dbc, code 0 | Largest parts |
|---|---|---|---|
| baseline | tail filter 50 kOhm / 1.5 pF, varactor gate rppd 400 kOhm | -99.67 | tail gate net -100.2, bias -110.5 (tune pin source -113.0, varactor gate resistors -113.3), pair -121.3, tank -121.4 |
| 1 | tail filter 2 MOhm / 2.5 pF | -108.11 | tail gate net -114.3, then bias |
| 2 | tail filter 2 MOhm / 5 pF, varactor gate rppd 1.2 MOhm | -110.31 (code 7: -111.63) | tail -116.4, bias -112.7 (tune pin source -113.2), pair -120.8, tank -121.2 |

The centring cap was then enlarged to 2.38 pF to bring the band into place (tuning, not noise), and the
same bench gave -110.17 dBc/Hz at typical.

After attempt 2 the binding row (-108) is met at typical with 2.3 dB of margin; the stretch goal
(-115) is not. What is left is the noise of the tune pin's own 1 kOhm source through the varactor slope
(K about 780 MHz/V at code 0, 0.6 V), the tail and the pair, each within 4 dB of the others. The
bench's tune pin source stays 1 kOhm, as in every other bench: it stands for the driver of a real
system, and lowering it only in this bench would hide a term that the user will see.

Ideas not tried yet, for the stretch goal: a lower varactor slope at mid tune (two varactor halves
biased apart, so their C-V steps do not coincide), larger bank steps with a smaller varactor, or more
tail current where the drain stress allows it (fast corner, code 0 binds).

In the CI runs on clean clones of commits 7ae2cf6 and 89824ea (2026-12-25), with the centring cap
of 2.38 pF, the estimate was -110.17 dBc/Hz at tt, -112.57 at slow and -112.10 at fast, so the binding
row is met at every corner on the schematic and the stretch goal stays open.

## Attempts on the drawn core's schematic

The inversion run (the note on the inversion level of the pair, `make inversion` on commit 66dff2e)
split the estimate at tt, code 0 into the tune pin's and varactor gates' bias part (-112.6 dBc/Hz), the
tail (-116.9), the tank (-121.0) and the pair (-120.8). The bias part comes from the varactor's steep
slope at mid tune (735 MHz/V at code 0 on the extracted core, about 180 MHz/V averaged over the tune
range), so the next attempt went after the slope.

| Attempt | Change | Result |
|---|---|---|
| 3 | Varactor at 60% of its width (50 um a side), centring cap 2.30 pF to keep the band centred | Slope at mid tune 499 MHz/V at code 0 against 802 on the same schematic, which is 4.1 dB less on the bias part. The smallest fine tune fell from 8.0% to 5.1% at tt and 4.7% at slow. band_low at fast rose to 2.431 GHz, over the specification's 2.400 GHz, and stress at fast reached 1.590 V. No estimate was taken: the pnoise runs of the attempt and of its baseline were stopped by the bench's 40-minute limit while the machine ran three other jobs. |

Run: `tools/attempt_tree.sh a1 records/attempts/small_varactor.sed`, then `signoff sim
signoff/lirano.toml tune --corner tt,slow,fast --schematic` in that copy, 2026-12-25. The schematic has
no wire loads since the core was drawn, so its band sits about 2 to 4% above the extracted one.

Attempt 3 was not adopted, because it misses band_low at fast on the schematic and would leave about
1% of margin after extraction. By the parts above, halving the bias part alone gives at most about
-112.5 dBc/Hz in total (arithmetic on the parts, not a run), because the tail at -116.9 then dominates.
The stretch goal needs both a flatter varactor and about 5 dB less tail noise, for example a larger
filter capacitor on the mirror gate, whose noise is the largest part of the tail. That combination is
the next attempt, and it was not run here.

