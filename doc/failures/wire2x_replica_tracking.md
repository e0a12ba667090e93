# Doubled wire loads: the replica runs 2.4 % of T long at ss (replica_tracking)

**What failed.** `signoff sim signoff/boodle.toml replica --corner ss -D wire=2` (6ecbbfb,
2026-12-21): replica_error_pct 2.377 % of 500 ps against the 2 % bar (1x: 0.156 %, CI run 2f992f8).

| ps, ss, 2.0 GHz, trim 00 | 1x (2f992f8) | 2x (6ecbbfb) | moved |
|---|---|---|---|
| t_rx | 16.46 | 17.71 | +1.25 |
| d_sr | 14.40 | 16.24 | +1.84 |
| t_obuf | 25.38 | 26.15 | +0.77 |
| t_spine | 36.03 | 37.69 | +1.66 |
| main path (sum) | 92.27 | 97.80 | +5.52 |
| replica (in to fb) | 93.05 | 109.68 | +16.63 |
| replica - main | +0.78 | +11.88 | |
| trim steps 01 / 11 / 10 | +3.41 / -2.08 / -4.48 | +3.98 / -2.06 / -4.87 | |

At tt and ff the row holds at 2x (signoff sim c72bd84, replica, 2.0 GHz, `-D wire=2`): replica
minus main +6.75 ps (1.35 %) at tt and +3.52 ps (0.70 %) at ff, against -0.05 and -0.45 ps at 1x.

**Cause.** The replica copies OBUF and the spine at 1/4 and RX at 1/2, but each of its nets
carries a whole wire load, and it has one stage more than the main path (the fb inverter). Its
balance against the main path trades that extra wire and stage for lighter fixed loads (0.5 fF on
the OBUF copy against 20 fF / 4; doc/rx_obuf.md): gate delay against gate delay holds over the
process corners, wire against fixed load does not hold when the wire moves. Per doubling of the
wire the replica grows 3 times as much as the path it stands for (+17.9 % against +6.0 %).

The loop shows it: at ss, 2.0 GHz the static phase error is 4.04 % of T at 2x (signoff sim
b3dd75e, loop, `-D wire=2`) against 2.149 % at 1x (CI run 2f992f8): +1.89 % for the replica's
+2.22 %. The locked row (at most 6 %) still holds at 2x, with 1.96 % of T to spare.

**What a fix costs (estimates, not simulated).**
- Centre the balance between 1x and 2x: a lighter fixed load in the replica (the OBUF copy's
  0.5 fF, the spine copy's 0.35 fF) so that the replica is about 5 ps short at 1x ss (about 3.7 and 2.8 ps
  at tt and ff, the same share of its delay): at ss about -0.8 % of T at 1x and +1.4 % at 2x, at tt
  -0.75 % and +0.6 %, at ff -0.65 % and +0.1 %, all inside 2 %. Costs no power or device; by the loop runs above it
  lowers the static phase error at ss, 2.0 GHz by about 1 % of T at both loads (the replica running
  long adds to it), and needs the replica, model and loop runs again at every corner.
- Or cut the replica's wire share: copies at 1/2 instead of 1/4 halve the weight of their wire
  loads against their drive; the replica's power rises from 16 to about 30 uW (60 uW budget at tt)
  and dl_out carries a larger copy (the line's last cell and OBUF's input edge slow, obuf_delay and
  the R2 pulse rows to re-run).
- The trim at 10 (-2 steps, -4.87 ps at 2x) brings 2x to 1.40 %, but the row and the locked static
  phase error are judged at trim 00, before any trim: no fix.
No cell is changed on this branch (cells are on branch cells).
