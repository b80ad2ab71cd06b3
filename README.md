# jetsam-divider

jetsam-divider is a library of current-mode logic (CML) and Schmitt-trigger cells for IHP SG13G2, with the block that proves them: the critical path of an optical-link receiver's reference divider. A sine reference is squared by a BiCMOS Schmitt trigger, turned into a differential CML clock, divided by two in a CML latch pair, converted back to full-swing CMOS and retimed by a kit flip-flop.

Every cell is drawn by the project's own generators on top of the kit's SG13_dev device PCells, from a parameter set that also sizes its schematic netlist. Every cell shares one template, so any sequence of cells abuts into a slice.

## Set-up

You need the machine's EDA tools on PATH (KLayout, xschem, ngspice, Magic, Netgen), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with the packages `klayout`, `psutil`, `matplotlib` and `pytest`, and the sign-off command `signoff`. The project relies on `signoff` for DRC, LVS, extraction, LEF, originality, logic and the measured specification, and only a run whose last line is `SIGNOFF PASS` is signed off.

On a fresh machine, these commands build the library and test it:

```sh
make cells      # builds every cell into build/gds, build/cdl and build/lef
make slice      # builds the refdiv slice from them
make test       # cells, template check, wiring, the slice, pytest, the whole sign-off, bench cross-checks, the chain, open items and stage times
make corners    # the Schmitt and chain-cell benches at ff, sf and fs, outside CI
```

`.ci/run` does the same from nothing: it installs the missing system packages, makes a Python 3.11 virtual environment in build/venv with the pinned packages, installs the project into it as an editable package, and calls `make test`. With that environment active, `pytest` and `python -m pytest` both run the tests from the project's root, and `import jetsam` works from any folder.

## Cells

| Cell | Function | Ports | Default parameters |
|---|---|---|---|
| jd_bias | Tail-current reference: IREF (20 µA) into a diode-connected sg13_lv_nmos sets VBN through an rppd filter, with a MOS decoupling capacitor on VBN. The diode is drawn like an inner finger of a latch's tail, between two dummies at the tail row's height and pitch | IREF VBN VDD VSS | Bias(rfilter="4k") |
| jd_cml_latch_x1 | CML D latch, transparent while CK = 1 | D DN CK CKN Q QN VBN VDD VSS | CmlLatch(itail="200u", rload="1.5k", w="12.0") |
| jd_s2d | Single-ended full swing to complementary full swing with matched delay: an input inverter, then an inverter to Y against an always-on transmission gate to YN | A Y YN VDD VSS | S2d(w="2.0") |
| jd_cml_buf_x1 | CML buffer, Y = A, with a data-level or full-swing input and a clock-level output | A AN Y YN VBN VDD VSS | CmlBuf(itail="200u", rload="1.5k", w="12.0", rcm="600") |
| jd_cml2cmos | CML to full-swing CMOS level converter: a CML level shifter, an nmos pair into a pmos mirror and two inverters, Y = A | A AN Y VBN VDD VSS | Cml2Cmos(itail="100u", rload="3k", rcm="1.5k", w="8.0") |
| jd_schm_bicmos | Non-inverting full-swing BiCMOS Schmitt trigger, the squarer of the sine reference: the threshold control of the thesis (section 6.1), a two-inverter pre-driver, npn13G2 pull-up Q1 and pull-down Q2 with their base switches, and MOS shunts to the rails, Y = A | A Y VDD VSS | SchmBicmos(wp="16.0", nx="4") |
| jd_schm_cmos | Plain CMOS Schmitt trigger, the baseline of jd_schm_bicmos: the same threshold control and pre-driver into a CMOS output inverter, Y = A | A Y VDD VSS | SchmCmos(wp="16.0") |

The other cells of the architecture are not drawn yet and stand in signoff/pending. The cells are also built side by side into the refdiv slice (see The refdiv slice). The datasheets in doc/datasheets/ give each drawn cell's measured figures.

### CML levels

CML signals come at two levels. Data level has its high level at VDD and feeds data inputs (D, DN, and A, AN of the converter). Clock level has the same 300 mV swing with its common mode lower, and feeds clock inputs (CK, CKN). The latch drives data level. The buffer drives clock level, because its loads hang from VDD through a common-mode resistor RCM that carries the whole tail current.

| Signal | Low | High |
|---|---|---|
| Data level (D, DN, Q, QN) | VDD - 0.3 V | VDD |
| Clock level (CK, CKN) | VDD - 0.5 V | VDD - 0.2 V |
| Buffer output (Y, YN), library cell | VDD - itail x (rcm + rload) | VDD - itail x rcm |

The buffer's common-mode resistor is 600 Ω, not the 1 kΩ that would put the clock high level at VDD - 0.2 V, because the buffer's own edges are slower than an ideal source's and the latches' tail node dips at every crossing. A sweep of RCM from 600 Ω to 1 kΩ at ss on schematic netlists, run by hand while the buffer was sized and not kept, gave a divider's mean tail node of 0.30 V at 600 Ω and 0.24 V at 1 kΩ, against the stack budget's 0.27 V, and only 600 Ω kept the least tail node above 0.25 V. With 600 Ω the clock high level sits near VDD - 0.12 V. The chain bench measures the tail node on the extracted netlists, and the buffer's datasheet gives it.

### Latch parameters

| Parameter | Meaning | Legal values |
|---|---|---|
| itail | tail current | a whole multiple of the 20 µA reference, up to 40 fingers (800 µA) |
| rload | each load resistor (rppd, 1 µm wide) | such that itail x rload is at most 0.6 V, and the rppd is at least 0.5 µm long |
| w | width of each data-pair and hold-pair device in µm | 0.75 to 32 µm, split into fingers of at most 2 µm that land on the 5 nm grid |

The tail is a 1:10 mirror of the bias diode for 200 µA (2 µm fingers, L = 0.5 µm). The clock pair has twice the fingers of one switching device, so each clock device is 2 x w wide (24 µm for the library cell). A pair narrower than about 8 µm loses the gain that the hold pair needs at the slow corner, and the command still builds it so that its figures can be shown. A finger narrower than 0.75 µm cannot hold both source tracks of its row, so w starts there.

### Latch layout

The data and hold pairs share one row of fingers, MD, MH1, MH2, MDN repeated, so that MD and MH1 share each QN drain, MH2 and MDN share each Q drain, and both pairs are interleaved. The clock pair lies under that row with one finger under each finger of it, MCK, MCKN, MCKN, MCK repeated, which is common-centroid for the library cell, and the tail lies under the clock pair. All three rows are centred on the cell's axis and end in dummy fingers tied to the strip beside them. A short row gets more dummies, so that the contacts near the axis stay inside it.

S1 and S2 each run on one Metal2 track over each of the two pair rows, with a via on every source strip, and the S2 tracks of the two rows meet in a Metal1 riser at each end of the row; the S1 end strips run straight from row to row. Q gathers its drains and the MH1 gates on a Metal1 bar above the data row, QN its drains and the MH2 gates on a bar below it, and the QN half of the cell is the Q half turned half a turn about the centre of the data row. Each bar is held back from the other output's drain strips, and each output reaches its load through a riser at its own end of the row, so that the two riser and lead paths are mirror images.

The library's rule for differential outputs is that Q and QN differ by at most 2% in wiring capacitance and couple by at most 1 fF to each other, on the netlist that `signoff extract` writes. `make wiring` extracts the latch, the buffer and the converter and holds Q and QN, the Y and YN of jd_s2d and of the buffer, and the converter's inner pair B and BN to that rule with `python -m jetsam.netcap`, which prints every net's wiring capacitance (every capacitor on the net, to ground and to other nets) and, for each named pair, both totals, how far apart they are (|A - B| / min(A, B)) and the coupling between them. It exits 1 when a limit fails and 2 on a missing file, a missing net or a line it cannot read.

```sh
python -m jetsam.netcap build/extracted/jd_cml_latch_x1.spice --rules jd_cml_latch_x1
python -m jetsam.netcap build/extracted/jd_cml_latch_x1.spice --pair Q:QN --coupling-max Q:QN:1
```

### Chain cell parameters

| Cell | Parameter | Meaning | Legal values |
|---|---|---|---|
| jd_s2d | w | nmos width of the output inverter in µm; the input inverter is 1.5 w (nmos) and 3 w (pmos), the output inverter's pmos 2 w, the transmission gate 0.4 w (nmos) and w (pmos) | 0.5 to 8 µm |
| jd_cml_buf_x1 | itail, rload, w | as for the latch | as for the latch |
| jd_cml_buf_x1 | rcm | common-mode resistor from VDD to both loads (rppd, 2 µm wide) | at least 100 Ω, and itail x (rload + rcm) at most 0.8 V |
| jd_cml2cmos | itail | tail current of each of the two stages | a whole multiple of 20 µA, up to 400 µA |
| jd_cml2cmos | rload, rcm | level shifter loads (rppd, 0.5 µm wide) and common-mode resistor (rppd, 1 µm wide) | itail x (rload + rcm) at most 0.6 V |
| jd_cml2cmos | w | level shifter pair width per device in µm; the amplifier pair and the pmos mirror are each w / 2 | 2 to 16 µm |

### Schmitt trigger parameters

| Cell | Parameter | Meaning | Legal values |
|---|---|---|---|
| jd_schm_cmos | wp | output pmos width in µm; the output nmos is wp / 2 | 4 to 24 µm, in steps of 0.1 µm |
| jd_schm_bicmos | wp | pmos shunt width in µm; the nmos shunt is wp / 4, because Q2 carries the falling edge | 4 to 24 µm, in steps of 0.1 µm |
| jd_schm_bicmos | nx | emitters of each npn13G2 (0.07 µm by 0.9 µm each) | 1 to 4 |

The threshold control and the pre-driver are fixed, so both thresholds stay near VDD/2 for every parameter set.

## Building one cell

```sh
python -m jetsam.cell jd_cml_latch_x1
python -m jetsam.cell jd_cml_latch_x1 --itail 200u --rload 3k --w 2.0 --name jd_cml_latch_w2
```

The command writes build/gds/CELL.gds, build/cdl/CELL.cdl and build/lef/CELL.lef and prints its progress. An unknown cell or an illegal parameter stops it with a message and exit code 2, and nothing is written.

A name given with `--name` must be a legal cell name (letters, digits and _, not starting with a digit), because it also names the files.

The layout comes from the KLayout PCell library JETSAM (jetsam/pcells), registered from Python, whose PCells Bias and CmlLatch take their parameters as strings. The CDL for LVS comes from the xschem schematic in schematics/, netlisted with the kit's xschemrc, with the cell's sizes filled in. It is never derived from the layout. The LEF is written from the layout by jetsam/lef.py, and the committed copies in lef/ must equal the rebuilt ones.

### From Python

Each PCell has a constructor of the same name in the package. It takes the parameters as strings, checks them, draws the cell and returns it. The cell prints as its parameter set, and writes its views into a folder that you name.

```python
from jetsam import CmlLatch

latch = CmlLatch(itail="200u", rload="3k", w="2.0", name="jd_cml_latch_w2")
print(latch)              # CmlLatch(itail="200u", rload="3k", w="2.0")
latch.write("out")        # out/jd_cml_latch_w2.gds, .cdl and .lef
```

Without `name`, the cell takes the name of the library cell (jd_cml_latch_x1 here). `latch.layout` and `latch.cell` hold the KLayout layout and its top cell, and `latch.sizes` the device sizes. An illegal parameter or name raises an exception whose message is the one that `python -m jetsam.cell` prints.

## Template

jetsam/template.py holds every number of the cell template once. Every generator draws from it and the template check holds every built cell to it.

| Item | Value |
|---|---|
| Height | 15.12 µm, four kit rows |
| Width | a multiple of 0.48 µm |
| Rails | Metal1, VSS at y = 0 to 0.90 µm, VDD at y = 14.22 to 15.12 µm, with Metal3 shadows joined by Via1 and Via2 stacks at least every 4.8 µm |
| Taps | ptap strip under VSS, ntap strip under VDD |
| NWell band | y = 8.40 to 15.12 µm at both side edges |
| Bias track (VBN) | Metal3, 0.30 µm wide, centred on y = 2.52 µm |
| Signal pins | Metal2, vertical, centred on x = 0.24 + 0.48 k µm, at least 1.0 µm tall, between y = 3.0 and 12.0 µm; a differential pair on adjacent tracks, true on the left |
| Side keep-out | 0.48 µm, where only rails, taps, wells and the bias track may be drawn |

```sh
python -m jetsam.template_check build/gds/jd_bias.gds build/lef/jd_bias.lef --cell jd_bias
```

The check prints each rule with PASS or FAIL and exits non-zero on a failed rule, or on a missing or unreadable input. It also holds the LEF's pins to the cell's ports (name, DIRECTION and USE, from jetsam/ports.py), and takes `--ports CELL` to judge a renamed variant against the ports of library cell CELL.

The LEF of every cell states `SYMMETRY Y` and nothing else. A flip about the x axis would swap VDD and VSS and move the bias track to y = 12.60 µm, so the check refuses any other symmetry.

### Slices and the kit's rows

A slice of these cells is never placed inside the kit's standard-cell rows. The kit alternates its rails row by row, so four kit rows have VSS at both edges, and a cell's VDD rail abutted to them would short against a kit VSS rail and break the NWell and pSD rules at the junction. A slice is placed as a macro with a halo, apart from the kit's rows, and the routed refdiv block will show it (signoff/pending, brief:block:refdiv).

## The refdiv slice

jd_refdiv_slice is the critical path of the reference divider as one CLASS BLOCK cell: jd_bias, jd_schm_bicmos, jd_s2d, jd_cml_buf_x1, two jd_cml_latch_x1 wired as the divide-by-two (standing in for jd_cml_div2, which is not drawn yet) and jd_cml2cmos, abutted from left to right at the template pitch. Each cell is its own PCell at its library parameters, so the slice passes the template check like a cell, and each junction is clean because of the side keep-out.

![jd_refdiv_slice floorplan](doc/pictures/jd_refdiv_slice.png)

| Pin | Direction | Use |
|---|---|---|
| REFIN | input | sine reference, into jd_schm_bicmos |
| IREF | inout | 20 µA reference current, into jd_bias |
| DIV | output | divided reference, full swing, from jd_cml2cmos, to the retiming flop's D |
| CKS | output | squared reference, the Schmitt output, to the retiming flop's clock |
| VDD, VSS | inout | the rails and their Metal3 shadows |

VBN runs on the bias track through every cell and is no pin of the slice. CKS leaves the Schmitt trigger ahead of jd_s2d, so jd_s2d's Y and YN each drive one buffer input and nothing else. The buffer's Y clocks the slave latch and the master's CKN, so the master is transparent while CKS is low and the slave while it is high, and DIV changes after each rising edge of CKS. signoff's logic check shows this on the extracted slice at tt and ss against verilog/jd_refdiv_slice.v, and the planted fault slice_divider_falling_edge, which swaps the two latches' clock lines, fails it.

Each joined net leaves its cells' Metal2 pins through a Via2 and a vertical Metal3 stub on the pin's own track, and runs along the slice on a Metal4 trunk. The trunk heights and the dummy lengths past some trunk ends were chosen by the study benches/study/slice_trunks.py, so that every differential pair meets the library's matching rule on the wiring that the slice adds. Metal3 stays inside the band y = 3.78 to 12.60 µm, where no cell draws any, and the template check allows that band and Metal4 to a cell that jetsam.slices names as a slice, or to any cell with `--slice`, and to no other cell.

### Building the slice

```sh
python -m jetsam.block refdiv                 # build, template check, signoff's drawn checks, wiring, rail currents
python -m jetsam.block refdiv --views-only    # only build/gds, build/cdl and build/lef of jd_refdiv_slice
python -m jetsam.block refdiv --views-only --picture doc/pictures/jd_refdiv_slice.png
```

The command builds every library cell and the slice, runs the template check, runs signoff's drc, lvs, pex, lef, original and abutment checks, extracts the slice and its cells, holds the wiring to the matching rule, and simulates the rail currents at tt and ss. It prints its progress, then a table, and keeps its run and record.json in build/block/refdiv/. Its exit codes are those of jetsam.check: 0 when every check passes, 1 for a miss, 2 for bad usage and 3 for a step that could not run. The post-layout simulation from a sine at REFIN to REFDIV is not built yet, and the command says so. From Python, `RefdivSlice()` builds the slice as the cells' constructors do, and refuses any parameter, because its cells are the library's.

The CDL comes from schematics/jd_refdiv_slice.sch, which instantiates the cells' symbols, followed by each cell's own CDL. The build refuses a schematic whose ports, instances or wiring differ from the cell list in jetsam/slices.py, and a cell list that names a cell the library does not have.

### Measured

Run block-refdiv-20261221-3e7e198, on the netlists that `signoff extract` writes:

| Figure | Value |
|---|---|
| Size | 113.76 x 15.12 µm, 1720.05 µm² |
| Devices | 66, as signoff's LVS counts them with parallel fingers merged |
| Largest rail current, DC | 0.909 mA at tt and 0.808 mA at ss, on VSS with REFIN low, against 2.7 mA for a rail fed from one end |
| jd_s2d's loads | SQ 5.971 fF and SQN 5.955 fF of wiring |

| Pair | Slice, first and second line (fF) | Slice mismatch | Slice coupling (fF) | Added, first and second line (fF) | Added mismatch | Added coupling (fF) |
|---|---|---|---|---|---|---|
| SQ:SQN (jd_s2d to the buffer) | 5.971, 5.955 | 0.25% | 1.520 | 1.683, 1.695 | 0.72% | 0.693 |
| CK:CKN (the buffer to both latches' clocks) | 15.377, 15.370 | 0.05% | 2.076 | 4.358, 4.346 | 0.27% | 0.548 |
| M:MN (master to slave) | 13.682, 13.760 | 0.58% | 0.925 | 2.791, 2.770 | 0.76% | 0.059 |
| S:SN (slave to master and converter) | 16.299, 16.064 | 1.46% | 1.636 | 4.100, 4.095 | 0.11% | 0.687 |

Inside a slice the matching rule (at most 2% apart and at most 1 fF between the two lines) applies to the added wiring, the extracted slice's figure less the cells' own extracted figures, because the cells' own coupling between CK and CKN (the buffer's Y and YN, and each latch's clock lines) is already 1.528 fF. `python -m jetsam.netcap build/extracted/jd_refdiv_slice.spice --slice refdiv` prints both and judges the added one, and `make wiring` runs it. The rail currents agree with the sum of the cells' own supply figures in their datasheets within 1.6% (tests/test_block.py allows 5%, because the converter's figure includes its inverters switching at 1 GHz), and the VSS rail carries the VDD rail's current and IREF within 1 µA at both corners.

## Sign-off

`signoff run signoff/jetsam.toml` judges the library. signoff/jetsam.toml lists the cells, their levels, legal inputs, bias and fixtures, the benches, the rebuilt views and the planted faults, and includes the locked specification signoff/jetsam.limits.toml, which is never edited here. The last line of the run is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason.

jd_bias has no logic. It is judged by the bench benches/bias.sp, which drives IREF with 20 µA and reports the current that VBN sets in one x1 tail device held at 0.30 V (the figure bias.itail_ua).

jd_refdiv_slice is listed as a cell too, so that its DRC, LVS, extraction, LEF and originality are judged, and its logic check feeds IREF with 20 µA, drives REFIN at full swing and starts the divider from a stated state. signoff's abutment check judges row cells only and reports N/A here, so the junctions inside the slice are judged by the slice's own DRC.

## Benches

signoff runs each bench in benches/ at tt and ss on the netlist that `signoff extract` writes, and judges the specification rows whose figures the bench prints.

benches/latch_x1.sp drives jd_cml_latch_x1 from ideal CML sources with 50 ps edges: the clock at clock level and 1 GHz, and the data at data level, changing in the middle of every clock-low phase so that the output toggles on every rising clock edge. The latch is loaded by the data input of a second latch and 10 fF on each output, and jd_bias sets VBN from 20 µA. The deck writes the clock and output waveforms, and `python -m jetsam.measure latch_x1` reads them after each run and prints the swing and delay figures.

| Figure | Meaning |
|---|---|
| swing_mv | half the peak-to-peak of V(Q) - V(QN), over each two adjacent output half-periods, the least of them; judged by latch_x1_swing |
| swing_settled_mv | settled high less settled low, read at the end of the transparent phase |
| itail_ua | mean current through the tail (the cell's VSS pin) over six clock cycles; judged by latch_x1_itail |
| supply_ua | mean current into the cell's VDD pin over the same cycles |
| clk_q_ps | from the crossing of V(CK) - V(CKN) to the crossing of V(Q) - V(QN), the slower of the rising and falling output edges |
| clk_q_side_ps | the same delay from V(CK) crossing its own midpoint to V(Q) crossing its own midpoint, as a second method |
| tail_v, tail_min_v | tail node, mean and least |
| src_v | data-pair source at the end of the transparent phase |
| headroom_v | stack headroom: the least, over the tail, clock and switching devices at the ends of both phases, of each device's drain-source voltage less the saturation voltage (the model's VDSsat) of a one-finger replica held at its node voltages |
| rload_ohm | each load of a third copy with its tail off, drawing 200 µA |

benches/latch_x1_div2.sp connects two latches as a divide-by-two, the slave clocked on the opposite phase and feeding back crossed to the master, with 10 fF on each output and the clock at clock level from ideal sources. One divider runs at 1 GHz with 50 ps edges, and a second, with its own bias, at 2.5 GHz, the highest rate in 0.5 GHz steps that divided at both tt and ss when it was tried by hand; the search over rates comes with jetsam.fmax. No specification row reads its figures, so `signoff sim` runs it and jetsam.check records it.

| Figure | Meaning |
|---|---|
| divides_1g, divides_top | 1 when, over the last eight or more clock periods, V(Q) - V(QN) of the slave crosses zero exactly once per period in alternating senses with a swing of at least the specification's 200 mV, else 0 |
| tail_v | the lower of the two latches' mean tail nodes over ten whole clock cycles |
| tail_settled_v, tail_min_v | the tail node at the end of each clock half-period, least, and its least value |
| itail_ua | the lower of the two latches' mean tail currents |
| swing_mv, clk_q_ps | the slave's swing and clock-to-output delay at 1 GHz, read as for latch_x1 from the slave's clock edge |

benches/s2d.sp drives jd_s2d with a full-swing square wave at 1 GHz (50 ps edges) into the input of jd_cml_buf_x1, whose outputs clock a two-latch divider. The kit's sg13g2_buf_2 and sg13g2_inv_2 drive an identical load from the same input, with their own bias. `python -m jetsam.measure s2d` prints skew_ps, the larger over both input edges and every cycle of the difference between the 50% crossings of Y and YN (judged by s2d_skew), the delays to Y and YN, and the same skew and delay of the kit pair. The deck prints the supply currents and the skew of one cycle by ngspice's own measure, for the cross-check.

benches/buf_x1.sp drives jd_cml_buf_x1 at data level and 1 GHz into the clocks of a two-latch divider and 10 fF on each output. It prints the tail current (judged by buf_x1_itail), the settled high and low levels and the output common mode, and, from a second copy with its tail off and 200 µA drawn from Y, the load and common-mode resistances. `python -m jetsam.measure buf_x1` prints the swing, read as for the latch (judged by buf_x1_swing), and the delay between the differential crossings. The kit's sg13g2_buf_2 and sg13g2_inv_2 clock a second divider from a full-swing copy of A, for the comparison.

benches/cml2cmos.sp drives jd_cml2cmos at data level with a 200 mV single-ended swing at 1 GHz into the D input of an sg13g2_dfrbp_1 and 10 fF. `python -m jetsam.measure cml2cmos` reads the output at each input crossing, where it still holds the level that the previous edge set, and prints the highest low level and the lowest high level in % of VDD (judged by cml2cmos_vol and cml2cmos_voh) and the delay from the differential input crossing to Y at VDD/2. A second converter is swept in DC over a 200 mV differential input, for the cross-check of the levels and the input offset. The kit's sg13g2_buf_1 drives the same load from a full-swing copy of A.

benches/schm_bicmos.sp and benches/schm_cmos.sp measure the two Schmitt triggers alike, with the npn13G2 self-heating on. Every load is at most the cells' max_capacitance of 1 pF, and the block load is jd_s2d's input, the kit flop's clock pin and 10 fF, as the squarer drives them in the refdiv slice.

| Input | Loads | Figures |
|---|---|---|
| REFIN at 625 MHz at each point of its window: 400, 300 and 800 mV peak to peak about VDD/2, and 400 mV about VDD/2 - 50 mV and + 50 mV | block load | refin_toggles (1 when Y toggles once in every period at every point, judged by schm_bicmos_refin_toggles), and for each point its delays from REFIN's crossing of VDD/2 and its least and greatest duty cycle |
| full-swing edges, 0 to VDD in 30 ps | block load, 0.5 pF, 1 pF | delay to Y at VDD/2, rising and falling (delay_blk, delay and delay_cmax figures) |
| REFIN, 400 mV peak to peak about VDD/2 at 156.25 MHz | block load, 0.5 pF, 1 pF | average supply current (supply_blk_ua, supply_ua, supply_cmax_ua) |
| a triangle from 0 to VDD and back, 5 µs each way | 10 fF | both thresholds, hyst_tri_mv and the larger offset from VDD/2, vt_offset_max_mv |
| one period of a 1 MHz sine from 0 to VDD, the thesis's test condition (section 5.2.3) | 0.5 pF | hyst_sine_mv |
| A held at VSS and at VDD | none | output levels and the DC supply current of each state |

Both benches print mos_terminal_max_v, the largest voltage between any two terminals of any MOS device of the cells under test over every transient, read by jetsam.ratings from the extracted netlist and the waveforms of every internal node. For jd_schm_bicmos the bench also prints the largest collector-emitter and reverse emitter-base voltage of Q1 and Q2 (judged by schm_bicmos_vce and schm_bicmos_veb), the largest collector current per emitter (schm_bicmos_ic) and the largest voltage on Y, B1 and B2. `python -m jetsam.schmitt` reads the waveforms. The triangle and the sine run as a second circuit on their own, integrated by gear in steps of at most 0.1 ns, because with the trapezoidal rule or longer steps ngspice stops with a timestep too small where the npn13G2 devices switch at one corner or another, and with every cell in the circuit such steps would take minutes.

The cross-checks compare the two hysteresis methods (the sine's reading exceeds the triangle's by the input's travel while the cell decides, at most the sine's peak slope over 2 x 5 ns), the delay over every edge with one edge by ngspice's own measure, the supply current's growth from 0.5 pF to 1 pF with 0.5 pF x VDD x 156.25 MHz, the transient npn13G2 stress with that of the DC states, and the collector current per emitter with ngspice's own measure. The thresholds by the thesis's equations 6.1 and 6.2, with the kit's threshold voltages at 100 nA x W/L, are printed beside the measured ones and not judged. benches/study/ratings_crosscheck.py compares the MOS rating with the kit's own terminal voltages of every device, and benches/study/schmitt_icmax.py the collector current with a 0 V source in series with each collector.

benches/s2d.sp, benches/buf_x1.sp and benches/cml2cmos.sp print mos_terminal_max_v too, judged by s2d_mos_v, buf_x1_mos_v and cml2cmos_mos_v. jd_s2d and the buffer get a second short transient with 30 ps input ramps from 0 to VDD (the buffer's A and AN driven at full swing), and the converter is rated at its own drive.

benches/refdiv_supply.sp holds two extracted slices at DC, one with REFIN at VSS and one at VDD, each rail through its own sense source, and prints the current of each rail and the larger of them, rail_ma. No specification row reads it; `python -m jetsam.block refdiv` runs it with `signoff sim` at tt and ss and holds rail_ma to 2.7 mA.

benches/chain.sp is the first proof that the clock level works end to end: jd_s2d, driven by a full-swing square wave at 1 GHz, drives jd_cml_buf_x1, which clocks two jd_cml_latch_x1 wired as a divider. No specification row reads it. `make chain` runs it with `signoff sim` at tt and ss on the extracted netlists, and `python -m jetsam.benchcheck` fails unless it divides (divides = 1, with a second verdict from the counted edges) and the latches' mean tail node is 0.27 V or more at ss, or signoff/pending holds the miss.

A single-ended maximum less minimum would read the swing about 60 mV high, because the hold pair kicks both outputs together at each clock edge. The differential reading cancels that kick, but it still holds the data input's feedthrough while the latch holds, so it reads above the settled swing. Both are printed.

## Measuring a cell

```sh
python -m jetsam.check jd_cml_latch_x1
python -m jetsam.check jd_cml_latch_x1 --itail 200u --rload 3k --w 2.0
```

The command builds every library cell (the named one with the given parameters, into build/variants/ when they are not the library's), runs `signoff extract` and the checks of signoff that judge the cell (DRC, LVS, extraction, LEF, originality, logic, the specification rows of its benches at tt and ss, and for the library's parameters the rebuilt LEF). It then reads signoff's report and the bench logs, compares the figures with hand values and second methods (jetsam/crosscheck.py), and prints the measured table. It judges no DRC or LVS itself. The run, named by cell, date and commit, is kept in build/check/ with its record.json.

| Exit code | Meaning |
|---|---|
| 0 | every check, row and cross-check of the cell passes |
| 1 | the cell misses a check, a row or a cross-check |
| 2 | an unknown cell or bad arguments |
| 3 | a step could not run: a missing tool, a failed build or extraction, or an unreadable report or figure |

The cross-checks compare the swing with itail x rload from the same run, the tail current with 10 x IREF, and the clock-to-output delay by the differential crossing with the delay by one side's crossing. For the chain cells they compare the buffer's swing with itail x rload and its output common mode with VDD less itail x (rcm + rload / 2), the skew and the converter's delay over every cycle with one cycle by ngspice's own measure, the converter's levels with a DC sweep of its input, and the chain's division verdict with its counted edges. For the latch the command also reads the extracted netlist with jetsam.netcap, compares its sum of capacitors with signoff's own wiring figure, and holds Q and QN to the matching rule. It judges the architecture's stack budget at the slow corner (the tail node in the divider at 0.27 V or more, the clock pair's drain-source voltage, the data pair's gate-source voltage and source, and the stack headroom) and, for the buffer, the chain bench's division at tt and ss and its mean tail node of 0.27 V or more at ss, and counts a missed budget as a failure unless signoff/pending holds it. The same budgets and cross-checks judge the runs of `make test` through `python -m jetsam.benchcheck`, which exits 1 on a failure and 2 on an unknown bench.

### Corners

The library and the refdiv slice are measured at five corners only, and no supply or temperature between them is claimed. CI measures tt (1.2 V, 25 °C) and ss (1.08 V, 125 °C, MOS ss, the HBT, resistors and capacitors wcs), and `make corners` measures ff, sf and fs. With MOS ss and the HBT, resistors and capacitors wcs at 1.08 V and 25 °C or colder, jd_schm_bicmos does not toggle at some points of REFIN's window at 625 MHz, and the block does not divide at those points. At 25 °C the point about VDD/2 + 50 mV fails, and at -40 °C so do the 300 mV point and the point about VDD/2 - 50 mV. A 400 mV REFIN about VDD/2 still divides at both temperatures. No bench of the project runs these conditions.

`make corners` runs the Schmitt and chain-cell benches at the architecture's other corners, ff (1.32 V, -40 °C, MOS ff, the HBT, resistors and capacitors bcs), sf and fs (1.2 V, 25 °C), on the netlists that `signoff extract` writes. signoff/corners.toml includes signoff/jetsam.toml and adds those corners. `python -m jetsam.corners` runs each bench with `signoff sim`, two at a time, applies every specification row whose figure the benches print (window, toggling, hysteresis, VCE, VEB, collector current, MOS terminal voltages and the rest), prints a table by row and corner, and writes build/corners/report.json with its run name. It exits 1 on a miss and 2 when a run fails or a row's figure is not printed. It is not part of CI, so each miss stands in signoff/pending as corners:CORNER:ROW with its figure and run.

### Studies

benches/study/schmitt_window.py sized the threshold control of both Schmitt triggers. It draws and extracts each case of M1 to M6, drives it with REFIN at 625 MHz at every window point into the block load, and sweeps it in DC up and down for its thresholds, at tt and ss with the self-heating on. benches/study/schmitt_icmax.py chose four emitters and the 1 pF max_capacitance from the collector current at ff, and reads one current a second way through 0 V sources in series with the collectors. benches/study/schmitt_inner_nodes.py measures how far 30 ps input edges pull the threshold control's inner nodes N3 and N4 past the rails, with capacitance added to them. benches/study/schmitt_slow_step.py tries the slow circuit's largest time step and integration method at tt, ss and ff, which chose gear in steps of 0.1 ns. benches/study/ratings_crosscheck.py compares jetsam.ratings with the kit's own terminal voltages of every device of jd_s2d. Each writes its output, with the run that made it, beside itself.


benches/study/slice_trunks.py chose the trunk heights and dummy lengths of the refdiv slice. It draws the slice with other trunk tables (listed cases, tables drawn at random with a fixed seed, a descent that moves one trunk at a time, then a balance that lengthens the lighter line of each pair), extracts each with `signoff extract`, and prints each pair's added wiring. Its output and the commands that made it are in benches/study/slice_trunks.txt.

benches/study/ also holds the study that chose the latch's clock-pair width. `python benches/study/study.py` derives schematic netlists of the latch and jd_bias with one lever changed at a time (clock-pair width, tail length, clock level, load), runs a two-latch divider on each at tt and ss with ngspice, two runs at a time on one thread each, and prints the tail node, the clock pair's margin to saturation, the swing, the delay and the clock pin's capacitance of every case. The figures are schematic figures, and the runs go to build/study/.

## Datasheets

doc/datasheets/ holds a datasheet for each built cell, generated by `python -m jetsam.datasheet` from a run record that is committed in doc/datasheets/runs/. The Schmitt triggers' datasheets carry their transfer curve as a PNG plot (drawn with matplotlib) and jd_schm_bicmos's compares it with jd_schm_cmos. Every table names the run that made it. `make datasheets` measures the cells again and rewrites both, and a test fails when a datasheet no longer matches its record or when the generator, schematic or bench has changed since the run.

## Planted faults

Each planted fault is a patch under tests/faults/ whose first lines say it is a deliberate test bug. signoff applies it to a copy of the project, rebuilds every view that the catching check reads with `make cells` (and `make slice` for a fault in the slice), and expects that check to fail.

| Fault | Patch | Must fail |
|---|---|---|
| D and DN swapped inside the latch's schematic | latch_d_dn_swapped | lvs |
| Bias line moved onto the VDD rail | bias_on_vdd_rail | the build: the VBN pin lands inside the VDD pin, and the LEF writer refuses the short |
| Bias line drawn one Metal3 track too high | bias_track_one_track_up | the template check (bias, and with it pins, keepout and metals) |
| Tail mirror width halved (1 µm tail fingers) | tail_mirror_halved | the specification row latch_x1_swing |
| Q1's base discharged to VSS instead of into Y in jd_schm_bicmos (design-review finding DR5) | q1_base_to_vss | the specification row schm_bicmos_veb |
| The divider in jd_refdiv_slice clocked on the wrong phase (master and slave clock lines swapped in the schematic and the cell list) | slice_divider_falling_edge | logic: DIV changes after the falling edge of CKS |

Both bias faults move the line that draw.outline draws, never the template constant that the check reads.

## Open items

signoff/pending lists every specification row that is not met yet, every cell and planted fault of the architecture not built yet, and the cases of the design review still open. `make test` prints it. No release is cut while it holds a row.

## Folders

| Folder | Contents |
|---|---|
| jetsam/ | the Python package: pcells/ (with npn.py, the npn13G2 placement), benchcheck.py, block.py, cell.py, cells.py, check.py, crosscheck.py, datasheet.py, kit.py, layers.py, lef.py, measure.py, netcap.py, ports.py, schmitt.py, slices.py, template.py, template_check.py |
| schematics/ | xschem schematics and symbols |
| benches/ | ngspice benches, and study/ for studies run by hand |
| verilog/, lef/ | committed views |
| signoff/ | jetsam.toml, the locked jetsam.limits.toml, pending |
| tests/ | pytest tests; tests/cases/ holds inputs the project writes, tests/faults/ the planted faults |
| doc/ | design_review.rst, datasheets/ and their run records, pictures/ |
