# Channel router

`gabbro.layout.router` wires the channels between the rows of every larger cell. Pins sit on the top and bottom edges of a channel, trunks run on Metal3 tracks, and branches, pads and doglegs are Metal2 with Via2 at each junction. Lengths are in µm on the 5 nm grid. The default pitch is 0.5 µm and the default width 0.2 µm, the Metal2/Metal3 minimum.

| call | returns |
|---|---|
| `plan_channel(top_pins, bottom_pins, x_left, x_right, exits=None, pitch=0.5, width=0.2, grow=False)` | a `ChannelPlan` with its trunks, junctions, doglegs and any added columns |
| `channel_height(plan)` | the smallest channel height in µm |
| `draw_channel(cell, plan, y_bottom, y_top)` | each net's Metal3 trunks, drawn into the cell |

## Algorithm

We plan a channel in four steps.

1. Pins of one net closer than width plus the metal spacing (0.41 µm at the defaults) form one group with one via column. Each net's groups and exits, taken from left to right, are the terminals of its pieces, so every net is split at each of its own pin columns.
2. A top pin of net A and a bottom pin of net B that share a column put every piece of A at that column above every piece of B there. Cycles of these constraints that remain are broken one at a time. A piece on the cycle whose two constraints lie at its two ends is split at a free column, which lies at least 0.41 µm from every pin and from every other dogleg. The column nearest the middle of the piece is taken, inside its span where one exists, otherwise anywhere in the channel. Where the channel has none, `grow=True` adds a column one pitch past the nearer end and lists it in `added_columns`, and exits move to the new end. `grow=False` refuses the channel with a ValueError that names the cycle, for example `'a' above 'b' at x=1.0, 'b' above 'a' at x=1.5`.
3. The constrained left-edge algorithm assigns the pieces to tracks. Pieces of one net may share a track where they overlap. A search then tries one track fewer at a time, down to the longest constraint chain. It takes the most constrained piece first and checks each choice forward against the overlapping pieces, the constraint chains through it, and every zone it touches (the pieces that meet at one x need a track for each of their nets). A try ends after 2,000 choices (`NODE_LIMIT`), so the result depends on counts and never on time. A last pass moves pieces back onto a neighbouring piece's track of the same net wherever the constraints allow, which removes doglegs that the search left without need.
4. Pieces of one net on one track are merged into one trunk. Each junction is one Metal2 pad that spans its pins and every track it joins, so a dogleg at a pin column has no notch.

The outer tracks keep a pitch from the channel edges, and more where the shortest branch would fall under the Metal2 area rule. Short pieces are lengthened for the Metal3 area rule.

## Tests

`tests/test_router.py` holds the case files in `tests/cases/channels/`, each routed, drawn and held to the layout check: width, spacing and area of both metals, via size, enclosure and spacing, the grid, connectivity with no short and no floating metal, the channel edges and ends, and every vertical constraint column by column.

| case | what it holds |
|---|---|
| `crossing_pair`, `cycle_three` | cycles that only a free column breaks, 3 and 4 tracks |
| `cycle_two_own_column`, `cycle_three_own_column` | cycles that a dogleg at a net's own pin column breaks, with no free column used |
| `crossing_pair_grown` | the crossing pair with no free column, routed by adding a column at the right end |
| `crossing_pair_refused` | the same channel with `grow=False`, refused with the cycle named |

The random set is 100 channels of 40 columns at a pitch of 0.5 µm (seed 7), each with 10 to 20 nets, where each of the 80 pin slots is used with a chance of 0.8. `make test` prints its figures in the test summary. At 9d2f291 (`build/venv/bin/python -m pytest -q tests/test_router.py`) they were:

| figure | value |
|---|---|
| channels with a vertical constraint cycle between nets | 90 of 100 |
| routed, drawn and passing the layout check | 100 of 100 |
| channels that needed an added column | 1 |
| densities | 9 to 18 |
| tracks over density, mean | 1.072 |
| tracks over density, largest | 1.364 |
| channels at density | 37 |
| channels within 1.1 of density | 78 |
| doglegs in free columns, in all | 57 |
| doglegs at pin columns, in all | 1,030 |

Planning the 100 channels takes about 20 s, and with their layout checks about 45 s. At 3c5df59, before the zone check, the search gave a mean of 1.083 and two channels over 1.25 in 9 s of planning.

## Misses

One random channel uses more than 1.25 times its density and stands in `tests/known_misses.md`. Channel 80 has a density of 11 and gets 15 tracks (1.36). The longest constraint chain among its pieces is 14, so 14 tracks (1.27) is the least that its doglegs allow, and the search reaches 14 only with 10,000 choices a try. Doglegs that shorten a chain rather than break a cycle are not placed.

## Open

- The search proves no least track count, so a result above both density and the longest chain can't be told apart from the best possible one.
- Doglegs in free columns are placed only to break cycles, never to shorten a long chain.
- Doglegs at pin columns are many (about ten a channel in the random set), and each adds a via on its second track. A pass that minimises them beyond moving single pieces is not built.
- The benchmark channels that the review keeps apart from the tests have not been run here.
