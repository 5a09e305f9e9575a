# anofit

anofit sizes analog blocks on the sky130 process and carries each one from its specification to a signed-off layout. Every size it writes carries a record of the method that chose it.

The first block is the comparator of the 3.3 V SAR converters. For now its sizes come from a hand calculation, and anofit writes the schematic netlist and the layout from them. The seed, the refinement and the benches are not built yet.

## The comparator

The comparator is a clock-gated complementary preamplifier followed by a StrongARM latch and output inverters. Every device is an nfet_g5v0d10v5 or a pfet_g5v0d10v5. The supply is 3.3 V and the clock runs at 10 MHz.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | differential input, common mode 0.8 V to 2.4 V |
| clk | input | rail-to-rail clock, high evaluates and low resets |
| outp, outn | output | outp rises when inp is above inn at the clock edge. Both are low in reset. |
| vdd | supply | 3.3 V |
| vss | ground | 0 V |

The specification is signoff/comparator.limits.toml. It is a locked copy and must never be edited.

## Tools

You need Python 3.11 or newer with its venv module, make, the sky130A kit under $PDK_ROOT, and these tools on your PATH:

| Tool | Used for |
|---|---|
| ngspice | simulation |
| Magic | drawing the layout, extraction |
| Netgen | LVS |
| KLayout | DRC with the kit's deck |
| signoff | the sign-off command |

signoff judges what the project has built and builds nothing itself. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending, so the block is not signed off yet.

## Running

On a fresh machine you need two commands, run from the repository root:

```
make run
make test
```

`make run` creates the virtual environment .venv, installs anofit into it, writes the netlist and the layout, and runs signoff over the whole configuration. `make test` runs the unit tests. The Makefile calls .venv/bin/anofit, so you do not have to activate the environment.

| Target | Does |
|---|---|
| venv | creates .venv and installs anofit with its test extra, again whenever pyproject.toml changes |
| netlist | writes the schematic netlist from designs/comparator/sizes.toml |
| layout | draws the layout with Magic |
| views | builds every view (the netlist and the layout for now) |
| extract | extracts the layout with signoff into build/extracted/comparator.spice |
| signoff | runs `signoff run signoff/comparator.toml` |
| run | venv, then views, then signoff |
| test | venv, then the unit tests in tests/ |
| promote | rebuilds the netlist and copies it into designs/comparator |
| clean | removes build/ |

## Outputs

Everything generated goes under build/, which is never committed.

| Output | Path |
|---|---|
| schematic netlist | build/designs/comparator/comparator.spice |
| layout | build/layout/comparator.gds and comparator.mag |
| extracted netlist | build/extracted/comparator.spice |
| sign-off report | build/signoff/comparator/report.json |

The committed views in designs/comparator are copies. `make promote` copies the generated views there, and you commit them with the change that made them. The [[rebuilt]] entry of signoff/comparator.toml compares each committed view with the one just built, so a view that the generator no longer reproduces fails sign-off.

## Editing sizes

The sizes are in designs/comparator/sizes.toml, one table [group.NAME] for each device group of the topology. Every group must be present, and no other.

| Key | Meaning |
|---|---|
| device | nfet_g5v0d10v5 or pfet_g5v0d10v5, as the topology gives for the group |
| w | width of one instance in um, on a 0.01 um grid, at least 0.42 um |
| l | length in um, on a 0.01 um grid, at least 0.5 um |
| count | number of repeated instances |
| method | how the size was chosen: hand calculation, seed, refinement or rounding |
| calculation | the calculation or reason behind the size |

The netlist repeats an instance count times and never uses m=, because ngspice can drop m= on a subcircuit without a warning. A file with a missing key, an unknown device or group, a size off the grid or below the minimum, or broken TOML stops anofit with one line that starts with "anofit: " and exit code 2.

After an edit, run `make promote`, then `make run` and `make test`, and commit sizes.toml together with the promoted netlist. To try a size file elsewhere, run `.venv/bin/anofit netlist comparator --sizes FILE --out NETLIST`.
