# Threshold voltages below the plan's budget values

The gm/ID tables (`tables/gmid_*.csv`, made by `python3 -m pointsense.gmid --out tables`) give lower thresholds than the budgets of the plan assume.

| Corner | VT_n (plan) | VT_n (tables) | abs VT_p (plan) | abs VT_p (tables) |
|---|---|---|---|---|
| ss, -40 C | 0.83 V | 0.67 V | 0.88 V | 0.79 V |
| ff, 105 C | 0.53 V | 0.48 V | 0.53 V | 0.55 V |

The table values are at L = 2 um and |VDS| = 1 V, so they include DIBL.

- Cause: the plan took its thresholds from the process specification at low drain voltage, before any simulation.
- Fix: the core is sized from the tables, not from the plan's thresholds. The headroom table of the plan is therefore pessimistic at the slow corner, and the ceiling on the NMOS mirror input node at fast, 105 C (DR4) is checked by simulation.
