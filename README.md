# pecsampleclk: 4 GHz sampling-clock PLL on SKY130

pecsampleclk is an integer-N charge-pump PLL that multiplies a 125 MHz
reference by 32 to give a 4.000 GHz sampling clock for a high-speed ADC. It is
designed at transistor level on the SKY130 PDK and runs from one 1.8 V supply
(1.71 to 1.89 V) between -40 and 125 °C. The oscillator is an NMOS
cross-coupled LC VCO with a 5-bit MIM bank and nfet_01v8 varactors. The band
is chosen so that the locked varactor bias sits at the AM-to-FM null, where
the tuning curves for different tail currents cross and tail-current noise
does not turn into phase noise.

```
REF 125 MHz --+--> PFD --UP/DN--> CP --VCTRL--+--> VCO core + bank/varactor --+--> OUTBUF --> CLKP/CLKN 4 GHz
              |     ^                  |      |        ^ coil (pi model)      |                  |
              |     |                 LPF     |        |                      v                  v
              |     FB 125 MHz                +--> WINDOW --VC_HI/MID/LO--+  DIV2 (CML) 2 GHz   DUTY --DUTY_HI--+
              |     +-- DIV16 (TSPC) <------------------------------------|-----+                             |
              |                                                           v                                   v
              +---------------> LOGIC (62.5 MHz): sequencer, band search, lock detect, registers <-----------+
                                => BAND[4:0], PRESET, DIV_RSTB, EN          BIAS feeds every analog block
```

The logic block is not built yet. Its place in the loop is held in the
benches by preset DC levels, as the logic would hold them.

## Results

The results below are at the three sign-off corners: tt (1.80 V, 27 °C), ss
(1.71 V, 125 °C, resistors and MIM high) and ff (1.89 V, -40 °C, resistors
and MIM low). Every figure was printed by `signoff run signoff/pll.toml` on
the schematic netlists (no block is drawn yet). The datasheet gives the
source of each figure and the rows that are still open.

RESULTS_TABLE

## Sign-off

The project needs the `signoff` command (installed on the design machines)
for its sign-off. `signoff run signoff/pll.toml` runs every bench at every
corner and judges each figure against the locked limits in
`signoff/pll.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list
`signoff/pending`, each with its reason. The design is not signed off while
that list has rows.

## Use

Two commands do all the set-up on a fresh machine (Python packages from
`requirements.txt`, netlists from the schematics) and run the work:

| Command | What it does |
|---|---|
| `make loop` | the loop bench at tt: band choice, settling run, ten-cycle transistor runs, power |
| `make test` | the measurement, model, netlist and generator tests (pytest) |

`make signoff` runs the whole sign-off, as CI does in `.ci/run`. The
schematics in `xschem/` are written by the scripts in `xschem/generate/`
(`make schematics`), and `make netlist` turns them into SPICE with xschem.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one schematic and symbol per block, and their generators |
| spice/ | the pll_vco and pll_top levels, the coil model, the phase-domain VCO, behavioural stand-ins |
| benches/ | ngspice decks |
| model/ | loop model, measurements and the command benches |
| signoff/ | pll.toml, the locked limits, the pending list |
| doc/ | datasheet, design review, design failures, plots |
| tests/ | model and measurement tests, cases/, fixtures/ |

## Tools

ngspice 45, xschem 3.4, the SKY130 PDK (`PDK_ROOT`), Python 3.11 with the
packages of `requirements.txt`, and `signoff`. Every package named by the
specification was available, so none had to be replaced.
