# Input pair

The input pair is the NMOS differential pair of the op-amp's first stage. Both devices are split into two-finger units that share a drain, and the units are placed ABBA in the upper row and BAAB in the lower row, so the two gate centroids coincide in x and y. Every row ends in a dummy finger whose gate is strapped in li to the guard ring, and the whole array sits inside a closed p+ tap ring tied to `vss`.

| port | net |
| --- | --- |
| `gate_a`, `gate_b` | gates of A and B |
| `drain_a`, `drain_b` | drains of A and B |
| `tail` | sources of A and B, and both sides of every dummy |
| `vss` | guard ring, dummy gates and body |

## Floorplan

- Each source and drain region is 0.29 um wide, which keeps the contacts 55 nm from the gates (licon.11). Every region has a licon and mcon column and a 0.26 um metal 1 strap.
- Three metal 2 buses (`tail`, `drain_a`, `drain_b`) cross each row, and each strap lands a via on its own bus. A finger must therefore be at least 1.24 um wide.
- The A gates of the upper row are joined by a poly bar above the row and those of the lower row by a bar below it. Both bars run right to a metal 2 trunk. The B gates of both rows share one bar in the channel between the rows.
- Metal 1 trunks on the left join the buses of the two rows and carry the `tail`, `drain_a` and `drain_b` labels.
- The ring is the only tap. Magic measures LU.2 from the ring's contacts, which the kit's Magic tech file (`sky130A.tech`, layer `ptap_reach`) grows by 17 steps of 0.84 um and one of 0.635 um, 14.915 um in all. The generator refuses any array that leaves diffusion farther than that from a contact row or column.

## Sizes

`brusize size` sets the sizes from the op-amp's noise target and from the pair's 1/f density at fs (`doc/sizing.md`): 24 fingers of 3.7 um by 3 um per device, 88.8 um of width and 266 um^2 of gate, at 7.0 uA and gm/ID 22 at tt and 27 C. The cell drawn at that size covers 1173.7 um^2 (signoff's `input_pair.area_um2`), with 24 A and 24 B gates and 4 dummies in two rows of 26 fingers. The generator draws any size in its range, and `scripts/sweep_input_pair.sh` builds the cell at the corners of the generator's range and at the sized array, and runs DRC and LVS through `signoff run --only drc,lvs`, then the layout check. Its run of 2026-12-21, with the sized array of commit 063e6cd, passed at every size. Each size printed `SIGNOFF PARTIAL` with DRC and LVS passed, and the layout check printed `common-centroid pair passes`.

| W (um) | L (um) | fingers per device | DRC, LVS and layout check |
| --- | --- | --- | --- |
| 3.7 | 3.0 | 24 | pass (sized array) |
| 2.0 | 0.5 | 8 | pass |
| 1.24 | 0.15 | 4 | pass |
| 1.24 | 0.5 | 64 | pass |
| 3.3 | 1.0 | 12 | pass |
| 13.06 | 1.0 | 64 | pass |
| 20 | 3.955 | 4 | pass |

The last two rows sit at the LU.2 limit in y and in x. One size step beyond each (13.065 um and 3.96 um) is refused by the generator, which a unit test holds.

## Parasitics

`signoff extract signoff/frontend.toml input_pair` on the pair of the sizing before step 5b (4 x 1.9 / 0.5 um per device), run on 2026-12-20 at the revision that added the sizing step, gives the wiring capacitances below. It has not been run on the resized pair. The routing is not mirrored, so `gate_a`, which runs to the right-hand trunk, carries about 1.2 fF more to `vss` than `gate_b`. At the op-amp inputs this is small against the 12 pF that each summing node carries, and we keep it as it is until the op-amp layout fixes the routing.

| between | A side (fF) | B side (fF) |
| --- | --- | --- |
| gate and `vss` | 1.95 | 0.75 |
| gate and `tail` | 0.62 | 0.47 |
| drain and own gate | 0.39 | 0.44 |
| drain and other gate | 0.11 | 0.06 |
| drain and `tail` | 1.93 | 1.46 |
| drain and `vss` | 0.27 | 0.34 |
| `gate_a` and `gate_b` | 0.43 | |
| `drain_a` and `drain_b` | 0.71 | |
