# veelay

veelay is a Python library of SKY130 layout primitives and of the analog blocks built from them, at 1.2 V with `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8_lvt`. Its first block is the switched-capacitor part of the smoothing filter of an oversampled audio DAC. This release holds the layout primitives (MOSFET rows, matched pair, current mirror, tap guard ring, transmission gate, common-centroid MIM array), the two-stage Miller OTA with its sizing in the filter's own loops, the bias cell (a switched-capacitor PTAT reference with enable, start-up and four outputs, drawn and written from one description in `veelay.blocks.bias`), and the filter's capacitor ratios, capacitor plan and z-domain model (`veelay.filter`).

## Set-up

Python 3.11 is needed, with the tools that `signoff` drives (Magic, Netgen, KLayout, ngspice) and the sky130A PDK under `$PDK_ROOT`.

The main job, which builds every layout and signs them off:

    python3.11 -m venv .venv && . .venv/bin/activate && pip install -e . && make signoff PYTHON=python

The tests, which run the layout check, the MIM array report, pytest and then the whole sign-off:

    python3.11 -m venv .venv && . .venv/bin/activate && pip install -e ".[test]" && make test PYTHON=python

## Sign-off

The project needs the command `signoff` on the PATH. `make test` ends with `signoff run signoff/postfilter.toml`, whose last line is the verdict. Only SIGNOFF PASS on that line is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of what is not met yet. The specification is `signoff/postfilter.limits.toml`, copied unchanged from the locked specification. The faults check rebuilds cells in a copy of the project with the `python` on the PATH, so the set-up commands activate the venv.

## OTA sizing

`python -m veelay.ota_sizing --trials N --seed S --write` sizes the OTAs of OA1 (design `ota`), OA2 (`ota2`) and the deglitcher (`ota_deglitcher`) with Optuna's TPE sampler over batch ngspice, each in its own loop of the filter at the six points of the OTA rows and the four crossings of ss and ff with passives low and high at -40 and 125 C, with every trial's layout extracted through `signoff extract`, and writes the best sizes to `veelay/ota_sizes.toml`, which the layout and the schematic read. `--workers` sets how many ngspice runs go at a time, `--near F` refines the committed sizes within the fraction F of each, and `--check` runs the committed sizes at every point without a search. `python -m veelay.ota_check` compares the loop figures with a second method at ff_hot. Each design of the sizes file names the command that wrote it (written_by). It drives ngspice as a batch program. InSpice was tried first and installs, but its releases 1.6.2 and 1.6.3.3 do not import under Python 3.11 (an f-string syntax of Python 3.12 in `InSpice.Spice.NgSpice.Shared`).

## Bias current

The OTAs take IBIAS from a law that follows the MIM capacitance and a temperature coefficient, fitted to what their loops need. The three commands below are run in this order, and each writes the file that the next reads:

    python -m veelay.ota_current --workers 7 --write   # least IBIAS of each OTA at every point, veelay/ota_current.toml
    python -m veelay.bias_mismatch --workers 2 --write # mismatch of each OTA's bias current, veelay/bias_mismatch.toml
    python -m veelay.bias_law --write                  # the law, veelay/bias_law.toml

The mismatch run takes its currents from the law, so the last two are repeated until the law stops moving. `--check` of the sizing, `veelay.ota_loops` and `veelay.ota_check` run each committed design at the law's current.

The bias cell (`cells/bias.spice`, written by `make bias-schematic` from the description in `veelay/blocks/bias.py`) gives the OTAs their current in the sign-off. `make bias-extract` extracts it to `build/extracted/bias.spice`, and the ota benches run each OTA at that cell's running output at their point. The wake bench (`python -m veelay.bias_bench`, run by signoff) prints the cell's output currents, ripple, settling from EN, READY and supply, and the command below runs it at every point of the OTA rows and crossings and writes `veelay/bias_points.toml`. doc/bias.rst describes the cell.

    python -m veelay.bias_points --workers 7 --write

Any loop's decks can be written at any point and run by hand with plain ngspice. The first command below extracts the design's layout and writes the decks that the sizing runs for it at that point to `build/decks/ota_deglitcher_ff_hot`, each in a folder of its own with the `.spiceinit` of the run, and prints a line like the second for each deck. `--schematic` puts the schematic in the loops in place of the extraction.

    python -m veelay.ota_loops --design ota_deglitcher --point ff_hot
    cd build/decks/ota_deglitcher_ff_hot/deglitcher_loop && ngspice -b loop.sp

## Biquad and deglitcher

The biquad and the deglitcher (`cells/biquad.spice` and `cells/deglitcher.spice`, written by `make filter-schematics` from the wiring table of the z-domain model and the capacitor plan) are transistor-level schematics of the project's OTAs, transmission gates (`cells/tgate.spice`), NMOS switches (`cells/nswitch.spice`) and MIM units. No layout is drawn yet, so signoff simulates their schematics. The benches below drive the phases, the hold and the bias currents from sources, with the bias currents at the running output of the extracted bias cell at each corner, and are run by signoff:

    python -m veelay.filter_bench response --bias build/extracted/bias.spice --late tt   # step response, H(z) and the model
    python -m veelay.filter_bench notch --bias build/extracted/bias.spice                # held 224 kHz tone on a DC level
    python -m veelay.filter_bench sine --bias build/extracted/bias.spice                 # held sine, the second method

The sine bench has no row, so only `signoff sim signoff/postfilter.toml sine --schematic` runs it. doc/biquad.rst describes the circuit, its hold and the benches, and doc/verification.rst gives their cost.

## VCMI buffer

The VCMI buffer (`cells/vcmi.spice`, written by `make vcmi-schematic` from the description in `veelay/blocks/vcmi.py`) drives VCMI from a flipped voltage follower and gives the OTAs' non-inverting inputs a filtered copy, VCMQ. Its bench (`python -m veelay.vcmi_bench --bias build/extracted/bias.spice`, run by signoff) prints the output impedance, the noise of VCMI against VCMQ, the levels, the supply, the kick of the switched capacitors and the time to settle after IBIAS appears, at the running output of the extracted bias cell. `python -m veelay.vcmi_bench --points build/vcmi_points` runs the schematic at every point of `veelay/bias_points.toml`. doc/vcmi.rst describes the cell.

## Layout

| path | holds |
|---|---|
| veelay/ | the Python package: tech rules and routing, primitives, blocks, layout check, the ngspice runner and model lines (`veelay.spice`), the OTA's loops (`veelay.ota_loops`), their measurements (`veelay.measurements`) and sizing (`veelay.ota_sizing`), the response, notch and sine benches of the filter (`veelay.filter_bench`, with their measurements in `veelay.response`), OTA and switch hand calculations, the least bias current (`veelay.ota_current`), the bias mismatch and bias law, the wake bench of the bias cell (`veelay.bias_bench`, with its measurements in `veelay.wake`), resistor temperature factors, filter equations and model |
| cells/ | the schematics, as SPICE netlists |
| benches/ | ngspice decks for `signoff` |
| signoff/ | the sign-off configuration, the specification and the pending list |
| doc/ | the OTA, bias, switch, MIM array and filter design notes, the layout notes and the design-review table |
| tests/ | pytest, and in tests/faults/ the patches that plant the project's faults |

`make` writes every layout to `build/gds/`. `make test` runs the layout check (`python -m veelay.layout_check`) on every built GDS, the report of the MIM array (`make cap-report`: centroid error and extracted capacitance of each capacitor of `cap_array`), the extraction of the bias cell that the ota benches read (`make bias-extract`), pytest and the sign-off. `make filter` prints the filter's capacitors beside the thesis's and rewrites the capacitor plan, `veelay/filter/cap_plan.toml`.
