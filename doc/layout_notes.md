# Layout of ota and bias

Both cells are drawn by `src/voutrim/layout.py`, which `make layout` runs through `layout/generate.py`. It reads `cells/sizes.toml` at generation time, writes one Magic Tcl script per cell to `build/layout/`, and runs Magic with the sky130A magicrc to write `build/mag/` and `build/gds/`. Every transistor is drawn by the kit's Magic device procedures (`sky130::sky130_fd_pr__nfet_01v8_draw` and the pfet one) in a device cell of its own.

## Floorplan

Each cell is two rows with a routing channel between them. The NMOS row is at the bottom and the PMOS row at the top, under one n-well. Every device outside the input pair carries the kit's own guard ring, a p-tap ring tied to VSS for NMOS and an n-tap ring tied to VDD for PMOS, so the n-well is tied to VDD and the substrate has one ground. Mirror pairs are placed side by side in the same orientation.

| cell | NMOS row, left to right | PMOS row, left to right |
|---|---|---|
| ota | MNMIRD, MNMIRO, MNCAS, ota_input_pair, MTAIL | MPCAS, MPMIRA, MLOADA, MLOADB, MPMIRB |
| bias | MVCNC, MVCNM, MVBN, MVCPS | MVCP, MTURN, MPMIRN, MPMIRC |

The input pair is the subcell `ota_input_pair`. Its fingers are single 10/2 devices in one row, interleaved ABBAABBA, with the drain side alternating from finger to finger. A dummy finger at each end has its gate, drain and source joined on met1 and routed to VSS, so LVS drops it. The whole row is enclosed by one p-tap ring on VSS, drawn by the function `guard_ring`, with mcon and met1 on its top and bottom sides.

## Routing

Every net has one horizontal met3 track in the channel. NMOS pins rise to their track on met2. PMOS pins step down through short met2 and met3 pieces to met4 and fall to their track on met4, so the vertical wires of the two rows never share a layer. Gate and body pins of the guarded devices are brought out on met1 stubs beyond the drain and source columns. The generator checks the spacing of its own met2, met3 and met4 shapes before Magic runs and stops with a message when the sizes crowd the pins. Sizes down to cascodes of 0.5 um length and a 0.42 um wide diode route and pass DRC and LVS.

Every net is labelled on its met3 track in the top cell. Ports are Magic ports numbered in pin order (ota: VDD VSS INP INN OUT VBN VCN VCP, bias: VDD VSS IDAC VBN VCN VCP). The inner nets TAIL, DA, DB, PC, NM and NC (ota) and NX (bias) carry plain labels, so they keep their names after extraction. Magic writes the inner names in lower case, which ngspice does not distinguish.

## Size table errors

A missing cell section, size group, width or length, a value that is not a positive number, an input finger count that is not a positive whole number, or an unknown cell name stops the generator with exit status 1 before any file is written. `--sizes PATH` and `--output DIR` point the generator at another table and build folder. The cases are in `tests/cases/layout/`.

## Results

`signoff run signoff/ota.toml --only drc,lvs,pex -v` passes for both cells (KLayout deck and Magic full rules, LVS against `build/netlist/{cell}.spice`, extraction).

| cell | devices matched | area (um²) | wiring (fF) |
|---|---|---|---|
| ota | 17, 8 ports | 2777.4 | 229.25 |
| bias | 8, 6 ports | 1684.9 | 140.54 |

`layout/check_guard_ring.py build/gds/ota.gds` prints that ota_input_pair is enclosed by a closed p-tap ring on VSS.

## Faults

| patch | effect | caught by |
|---|---|---|
| `tests/faults/no_guard_ring.patch` | `guard_ring` is not called, so the pair has no ring | `make guard-ring` fails with "no p-tap guard ring around ota_input_pair", and Magic's LU.2 rule fails in DRC |
| `tests/faults/ota_ncascode_short.layout.patch` | met1 strap from drain to source of MNCAS, NC joined to OUT | layout half only, LVS against the clean schematic reports the extra connection |

With the NC net of the schematic joined to OUT, the shorted layout matches in LVS, so the two halves can be merged into one fault.
