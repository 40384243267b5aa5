# pointsense-amp

A fully differential current-sense channel on IHP SG13G2 (sg13_hv devices). It senses the low-side shunt in a power amplifier's ground return and drives the housekeeping ADC at a 1.5 V output common mode, with a closed-loop gain of 10 V/V held within 2% from 3.0 to 3.6 V and from -40 to 105 C. Full scale is +-80 mV at the sense pins, or 1.6 Vpp differential at the outputs.

The amplifier core is a self-biased cross-coupled class-AB stage after Chen and Chang ("Self-biased cross-coupled low-cost fully-differential CMOS operational amplifier", Electronics Letters 41(9), 2005, section "Proposed circuit"). PMOS source followers lift the summing nodes (about 0.14 V) into the quad's range, NMOS diodes shift them once more, and the quad's branch currents are mirrored with a current gain of about 6 into self-biased cascode outputs. No cascode bias line and no compensation capacitor are needed inside the core.

```
            Rin             Rf, Cf
 sensep ──/\/\──● sump ───/\/\──────────────── outn
                │      ┌──────────────────────┐
                └─────►│ sense_amp_core       ├──► outp ──┤├ 5 pF
                ┌─────►│ lift, shift, quad,   ├──► outn ──┤├ 5 pF
                │      │ mirrors, cascodes    │
                │      └─────▲────────▲───────┘
 sensen ──/\/\──● sumn ───/\/\│────────│──────── outp
                              cmc      ibcore
   outp, outn ──► sense_cmfb ◄── vcmref     iref ──► sense_bias ──► ibcore, ibcmfb
```

| Cell | Contents |
|---|---|
| `sense_gain_network` | identical 10 kohm rppd units (2 um wide), Rin one unit, Rf ten units, a dummy at each string end, a 300 fF cmim across each Rf |
| `sense_amp_core` | lift followers, shift diodes, cross-coupled quad, push mirrors (K = 6) with split-diode cascode bias, flipped-follower pull mirrors (K = 5.25), fixed push and cmc-steered pull at the outputs |
| `sense_cmfb` | two 2 Mohm rhigh sense resistors with cmim bypass, one PMOS pair with current subtraction into cmc |
| `sense_bias` | stacked NMOS cascode mirror from iref to ibcore and ibcmfb |
| `sense_channel` | the four cells wired together (benches include it) |

| Port | Direction | Range |
|---|---|---|
| sensep, sensen | input | +-80 mV differential, common mode -50 to +100 mV |
| outp, outn | output | 1.5 V +- 0.4 V each, 5 pF each |
| vcmref | input | 1.5 V, gate only |
| iref | input | 10 uA sunk by the channel |
| vdd, vss | supply | 3.0 to 3.6 V |

## Results

Every figure below is from one run of `signoff run signoff/sense_channel.toml` on schematic netlists (kit models, junction areas and cparasitic wire loads, no layout yet). The typical column covers the typical corner at the supply and temperature points of each row, and the last column is the worst over the typical, slow, fast, sf and fs corners.

| Row | Limit | Typical corner | Worst corner |
|---|---|---|---|
| Closed-loop gain, end points of +-80 mV at -50, 0 and +100 mV common mode | 9.8 to 10.2 V/V | 9.826 to 9.870 | 9.807 (sf, 105 C, 3.0 V) |
| Differential phase margin | >= 55 deg | 60.2 to 61.3 | 59.1 (fast, -40 C, 3.0 V) |
| Common-mode phase margin | >= 55 deg | 72.1 to 72.5 | 68.9 (sf, 105 C, 3.0 V) |
| 1 V step settling to 0.1% | <= 1000 ns | 182 to 184 | 235 (slow, 105 C, 3.0 V) |
| Input offset, abs mean + 3 sigma, 30 samples | <= 6 mV | 4.40 | typical only |
| Input noise, 1 kHz to 1 MHz, 105 C | <= 60 uVrms | 27.4 | 28.4 (slow) |
| Supply current, 3.3 V, 27 C | <= 1.2 mA | 0.939 | 0.944 (fast) |
| Headroom beyond the common-mode range, 3.0 V | >= 50 mV | >= 250 (sweep reach) | 226 (slow, -40 C) |
| Start-up after the supply ramp (1 us and 1 ms) | <= 20 us | 0 to 1.30 | 1.80 (slow, -40 C, 1 us ramp) |
| Staircase error, typical (function_typical) | <= 2% of full scale | 1.49 | typical only |
| Staircase error (function) | <= 2% of full scale | 1.30 to 1.73 | 1.92 (sf, 105 C, 3.0 V) |
| Output common-mode error | <= 50 mV | 2.7 to 19.2 | 28.7 (sf, 105 C, 3.0 V) |
| Supply rejection at 1 MHz, mean - 3 sigma (stretch) | >= 50 dB | 78.2 | typical only |
| Model gain error against the transistors | <= 0.2 pp | not measured | model not built |
| THD at 1.6 Vpp, 10 kHz, on the model (stretch) | <= -60 dB | not measured | model not built |

The gain and staircase margins are thin at sf and fast, 105 C (0.07% of gain and 0.08% of full scale). They come from an open-loop gain of about 600 at the hot corners, where the hv PMOS in the quad reaches a gm/ID of only about 10. Open items, including the model, the core's layout and the extracted figures, are listed in `signoff/pending`, which CI prints.

## Use

The project needs `signoff`, the sign-off command installed on this machine kind, and ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make main    # installs the Python packages, then simulates the channel at typical and prints its figures
make test    # installs the Python packages, then runs the unit tests
```

`make signoff` runs `signoff run` on every configuration in `signoff/`, as CI does after the tests. `make tables` regenerates the gm/ID tables in `tables/` from the kit with ngspice. One bench at one corner runs with `signoff sim signoff/sense_channel.toml BENCH --corner typical`.

### Bench times

One ngspice run of each bench at the typical corner, on one thread (re-run of the run decks that `signoff run` wrote, on an 8-core machine). A whole `signoff run` makes about 190 runs and takes about 1.6 minutes on 8 cores.

| Bench | Runs | One run |
|---|---|---|
| gain | 30 | 1.3 s |
| loop | 20 | 1.0 s |
| step | 20 | 4.6 s |
| offset | 30 | 0.8 s |
| noise | 5 | 0.4 s |
| supply | 5 | 0.7 s |
| headroom | 10 | 34 s |
| startup, 1 us ramp | 10 | 1.2 s |
| startup, 1 ms ramp | 10 | 4.5 s |
| track | 21 | 3.2 s |
| psrr | 30 | 0.7 s |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | hand-written SPICE of the four cells and the top level |
| `benches/` | ngspice decks, one per bench, and the bench sense network (`fixture.spice`) |
| `pointsense/` | measurement code (`measure.py`, `post.py`, `wrdata.py`) and the gm/ID table generator (`gmid.py`) |
| `tables/` | gm/ID tables, generated by `pointsense/gmid.py` |
| `signoff/` | the sign-off configuration, the locked limits copy and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the design review table and design notes |
