# Zebline

Zebline is a programmable falling ramp generator for the column single-slope ADCs of a 1.8 V SKY130 image sensor. A cascoded NMOS current-steering array integrates onto a 50 pF MIM capacitor, a PMOS switch resets it to the supply, and a deep-n-well source follower drives 200 pF of comparator inputs. A 4-bit code selects k+1 units, giving 7.8 to 125 mV/us in range A and a quarter of that in range B, over a 4 us ramp and a 1 us reset.

```
 iref 1.56 uA   rst  b3..b0  rng
      |          |     |      |
      |        +-v-----v------v--+
      |        |  zebline_drive  |  steering gates, make before break
      |        +--+-----------+--+
      |   ion_n/dmp_n/rng_q   | rst_n
 +----v-----------v---+   +---v-----------------+
 |   zebline_core     |   | zebline_integrator  |
 | reference mirror   |   | 50 pF MIM to vss    |
 | 16 + 16 units      |   | PMOS reset to vdd   |
 | PMOS steering      |   +---+-----------------+
 +--+-------------+---+       |
    | ibias       +-----------+ vint (test pin)
 +--v-------------v---+
 |   zebline_buffer   |----> out, 200 pF
 | DNW follower, sink |
 +--------------------+
```

## Results

Every figure below comes from the schematic, with estimated wire loads, in the sign-off run `signoff run signoff/zebline.toml` of this revision (corners tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with res and cap high, ff at 1.98 V and 85 C with res and cap low). No layout has been drawn or extracted yet.

| Row | Limit | tt | ss_1v62_m40c | ff_1v98_85c | Status |
|---|---|---|---|---|---|
| Output swing, code 15, range A, from power-up (mV) | 400 to 600 | 486.2 | 433.3 | 549.4 | met |
| INL, code 0 (uV) | 500 (stretch 150) | 1.1 | 0.7 | 1.0 | met, stretch met |
| INL, code 15 (uV) | 500 (stretch 150) | 145.6 | 119.3 | 205.6 | met, stretch missed at ff |
| Output noise, 200 kHz to 1 GHz, .noise estimate (uVrms) | 50 (stretch 20) | 20.3 | 17.6 | 23.7 | met, stretch missed at tt and ff |
| Code consistency, worst of 20 mismatch samples (%) | 3 | 2.77 | | | met |
| Slope, code 15, range A (mV/us) | 100 to 150 | 121.4 | 108.4 | 136.9 | met |
| Slope ratio B/A, code 15 | 0.2425 to 0.2575 | 0.2498 | 0.2498 | 0.2497 | met |
| Settling after a full row (us) | 1.0 | 0.33 | 0.39 | 0.33 | met |
| Power, code 15, range A (mW) | 0.75 | 0.383 | | | met |
| Start-up from the supply ramp (us) | none | 9.9 | 10.9 | 9.1 | printed |

The model agreement, sequencer and flow rows are not measured yet, because the Verilog-A model and the sequencer are not built. They stand in signoff/pending with every other open item.

![Code-15 row at tt](doc/ramp.png)

## Using it

You need ngspice 45, the sky130A PDK under `PDK_ROOT`, Python 3.11 with the packages in requirements.txt, and the sign-off command `signoff`, which the project needs to judge its rows. Only SIGNOFF PASS, the last line of a `signoff run`, is signed off. SIGNOFF OPEN means that every failing item is still on the pending list.

| Command | What it does |
|---|---|
| `make ramp` | runs the whole circuit at typical from power-up, prints its figures and writes doc/ramp.png |
| `make check` | runs the tests of the measurement code |
| `make gmid` | rebuilds the gm/ID and mismatch tables in zebline/tables |
| `make signoff` | runs every bench at every corner and holds each figure to the specification |

CI runs `.ci/run`, which installs the Python packages, runs `make check`, runs `signoff run` on each configuration in signoff/ and prints signoff/pending with its wall time.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | bench current of 1.56 uA into the pin |
| rst | input | high resets vint to vdd and dumps every group |
| b0 to b3 | input | code k, registered by the sequencer while rst is high |
| rng | input | high selects range B, changed only inside a reset stretched to the range hold |
| out | output | ramp into 200 pF |
| vint | analog | integration node, a test pin for benches only |

After a range change the reset must be held for 20 us, and after power-up for 40 us. Both holds are kept in benches/holds.spice.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and the top zebline.spice with the wire loads |
| benches | sign-off testbenches and their post scripts, and block testbenches in benches/blocks |
| zebline | measurement code, bench helpers, the gm/ID table generator and its tables |
| tests | tests of the measurement code, with their input files in tests/cases |
| doc | design review, design notes and plots |
| signoff | the sign-off configuration, the locked limits and the pending list |
