# Wire layout cases

Inputs written for the unit tests of `src/wires/layout.rs`. None of them comes from the kit; the tests that need the kit read it under `$PDK_ROOT`.

## Wire tables

Each table holds one good wire, where it needs one, and one wire that breaks a rule of the loader.

| file | what it holds | expected |
|---|---|---|
| `unknown_layer.toml` | a wire on `met3` | refused, unknown layer |
| `zero_length.toml` | a wire of 0 um | refused, length not positive |
| `negative_length.toml` | a wire of -50 um | refused, length not positive |
| `smallest_length.toml` | a wire of 0.005 um, one grid step | read |
| `repeated_name.toml` | `met1_100` twice | refused |
| `unknown_use.toml` | `use = "train"` | refused; the tests also read it with `fit` and `check` in its place |
| `unknown_field.toml` | a `width_um` field | refused |
| `garbled.toml` | an unclosed string | refused as garbled TOML |
| `no_wire.toml` | `wire = []` | refused, no wire |
| `tcl_name.toml` | the name `met1_[1]`, which Tcl would read as a command | refused |

## Kit-shaped inputs

- `pins.lef` holds made-up macros in the kit's LEF form: `demo__inv_2` with an input, an output of two li1 shapes and four supply pins, then one macro each without `SIZE`, with a rectangle of three numbers, with a comma in a number, and without its closing `END`.
- `rules.tech` holds the lines of a Magic technology that the layout reads: the metal and contact widths, spacings and margins of the drc section, and the resistances of an extract section with a default variant `()` and a second variant `(hrhc)` whose values must not be taken.

## Extracted wire `w`

`network.spice` and `network.res.ext` are a hand-written RC netlist and its node positions in the form that ext2spice and extresist write, on Magic's 5 nm grid (`scale 1000 1 500000`). The driver's stack is at (5.305, 1.160) um and the receiver's two stacks at (105.305, 1.160) and (105.735, 1.160) um, with pads of 0.29 um.

- `w` is the label's node on the driver's stack, and `w.n1` below it joins the driver's li1 (`w.n2`, `w.n7`).
- `R3` from `w` to `w.n3` is the straight run, 89.1849 ohm.
- `w.n3` on the receiver's first stack goes down both stacks to `w.n4` and `w.n5`, which join the receiver's li1 and poly (`w.n6`, `w.n8`, `w.n9`).
- `C0` to `C5` give ground capacitance on the wire's nodes and on a node of the driver's li1, and coupling to `in` and `out`.

The tests take pieces out of these two files, or add some, to check each refusal.

`lvs.spice` is a hand-written LVS netlist of the same wire: the driver's two transistors have their drains on `w` and the receiver's two have their gates on it.
