# Primitive manual

## Pair

A Pair is two matched devices, A and B, with a common source. Both sit in one row of fingers that share diffusion,
or a centroid folded into three rows, with dummy fingers at each end of every row and a guard ring around the
whole. The same parameters drive the layout, the SPICE
fragment and the gradient figure.

    fiemo pair --dev nfet_01v8_lvt --w 1 --l 4 --nf 4 --pattern ABBA --dummies 1 --ring ptap
    Pair(dev="nfet_01v8_lvt", w=1, l=4, nf=4, pattern="ABBA", dummies=1, ring="ptap").place(cell)

### Parameters

| Parameter | Meaning | Default |
|---|---|---|
| `dev` | nfet_01v8_lvt, pfet_01v8_lvt, nfet_01v8, pfet_01v8, nfet_03v3_nvt or nfet_g5v0d10v5 | required |
| `w` | width of one finger in um | required |
| `l` | gate length in um | required |
| `nf` | fingers of one unit | 1 |
| `ratio` | units of A to units of B, such as 1:4 | 1:1 |
| `pattern` | ABBA, ABAB, AABB or centroid | ABBA |
| `dummies` | dummy fingers at each end of the row | 1 |
| `ring` | ptap for nfets, nwell for pfets, none, or shared | the device's own |
| `name` | cell and subcircuit name | pair |
| `common` | the terminal that A and B share, source or gate | source |
| `rows` | 1, or 3 for a centroid folded into three rows | 1 |

A has `nf` times the first number of the ratio in fingers, and B `nf` times the second. ABBA, ABAB and AABB repeat
their tile along the row and need equal sides, in multiples of two for ABBA and AABB. The centroid pattern gives a
mirror-symmetric row for any ratio. It needs an even finger count on at least one side, and the odd side takes the
middle. `ring = "none"` is taken only by an nfet pair without dummies, which then has nothing to tie to and no well.

Sizes are held to the kit's models. W must be at least 0.42 um and L at most 20 um. pfet_01v8_lvt starts at
L = 0.35 um and the other thin-oxide devices at 0.15 um. The two thick-oxide nfets start at L = 0.5 um. The native
nfet_03v3_nvt stops at L = 0.905 um, the last grid value inside its models' 0.908 um, and at W = 101 um, while
nfet_g5v0d10v5 runs to L = 20.2 um and W = 1010 um. Every size lies on the 5 nm grid. Anything else is refused with
an error that names the limit, before anything is drawn.

### Ports

| Port | Net | Layer |
|---|---|---|
| DA, DB | drains of A and B | met2 bus under the row |
| S | common source | met2 bus under the row |
| GA, GB | gates of A and B | met2 bus over the row |
| B | body, the ring and every dummy terminal | met1 over the ring |

Each port is labelled at the middle of its bus. `place()` returns the metal shapes under each label.

With `common = "gate"` the pair is the self-cascode of a PTAT core. A and B then share one gate and each keeps a
source of its own, and the ports are as follows.

| Port | Net | Layer |
|---|---|---|
| DA, DB | drains of A and B | met2 bus under the row |
| SA, SB | sources of A and B | met2 bus under the row |
| G | the common gate | met2 bus over the row |
| B | body, the ring and every dummy terminal | met1 over the ring |

Fingers of one device share their strips, and the row breaks its diffusion wherever A meets B. The block joins
the terminals that its circuit ties, such as DA to SB in a self-cascode.

### Drawing

The fingers alternate their orientation so that each drain strip lies between two fingers of one device and each
source strip is shared by any two. Where a pattern puts two devices' drains side by side, the row breaks its
diffusion there. Strips are contacted with licon, li and mcon up to a met1 riser, which drops to its net's met2 bus
through a via. Gates are contacted above the diffusion under one npc band and rise on met1 to the gate buses. A
finger pitch of at least 0.48 um leaves room for two met1 risers, so short gates get wider strips.

Dummies are islands of their own at each end of the row, with the row's finger size. Their gates, sources and
drains are joined on li and run out into the ring. An nfet pair takes a p-tap ring, and a pfet pair an n-tap loop
inside an nwell that covers the whole cell. Both rings carry tap, li and met1 with contacts along their centre line
at the contact pitch of 0.34 um, corner to corner. The implant, the low-threshold marker and the nwell enclose what
they cover by the kit's margins.

A row of a thick-oxide device lies under its own HVI box, which covers the islands, the gates and their poly pads
by 0.185 um, and HVNTM covers the n diffusion by the same margin. Its islands stand 0.30 um apart instead of 0.27.
The native nfet_03v3_nvt adds LVTN over the row and LVID (81/60) 0.1 um round every gate, dummies included, since a
gate without LVID is the kit's 5 V native device. The ring stays thin-oxide tap outside HVI, at least 0.4 um from
it, and each row keeps 0.35 um free above and below its HVI, so rows stacked in one ring keep the 0.7 um HVI
spacing.

### Three rows

A long centroid row, such as the 1:10 PTAT core of 60.5 um, can be folded with `rows = 3` into a two-dimensional
common centroid. The middle row holds the A finger left over when A's count is odd, the outer rows share the other
A fingers equally, and B fills the rest, so that each row reads the same from both ends and the bottom and top rows
are alike. A and B then both have their centroid at the array's middle in x and in y. The outer rows are the
shortest arrangement that is still as wide as the middle row. The 1:10 core becomes B B B B, B A B, B B B B, 31.6
by 21.7 um with its ring. A count with no such arrangement is refused, such as 2:2, whose outer rows would be
narrower than the middle one, 2:4, which leaves no middle row, or odd counts on both sides, and so is any pattern
other than centroid.

The rows are stacked 0.3 um apart, each with the buses of every port, and met1 straps beyond the rows' right end
join the buses of one net. One ring encloses all three rows. The bottom row and the ring's lower-left corner keep the
places that a one-row pair of the same device has, so a report that names a place in the bottom row names the same
place after the fold. Each port is labelled once, on the bottom row, and `place()` returns the buses of all three
rows.

### Netlist fragment

The fragment is a subcircuit with ports `DA DB GA GB S B`, or `DA DB SA SB G B` for a common gate, and one line
for each finger, in row order. Each line
carries the kit's model name, the finger's w and l and `nf=1`, which is what Magic extracts. Dummies are shorted
devices on B. No line carries `m=`. A line with `nf` above 1 stops ngspice unless `wnflag=1` is set, so fiemo's
runner always sets it, as does `[spice]` in the sign-off configuration.

### Gradient figure

`gradient.json` gives the centroids of A and B, their offset, and the threshold mismatch that a linear gradient of
1 mV/um in x or in y would give. A single row has no offset in y, and three rows take each finger at its row's
diffusion centre. ABBA gives no offset in x. AABB
at the README's sizes gives −8.56 um, that is two finger pitches of 4.28 um, which `tests/test_pair.py` holds to the
hand calculation.

## Mirror

A Mirror is a reference device and one or more outputs that share its gate and source, each output sized by a
whole number of units of the reference. The reference is diode-connected inside the primitive unless `diode` is
false. The fingers of all devices sit in one row, or in two, with dummy fingers at each row end and one guard ring
around the whole.

    fiemo mirror --dev pfet_01v8_lvt --l 2 --ratio 1:1:4 --pattern centroid --ring nwell
    Mirror(dev="pfet_01v8_lvt", l=2, ratio="1:1:4", pattern="centroid", ring="nwell").place(cell)

### Parameters

| Parameter | Meaning | Default |
|---|---|---|
| `dev` | nfet_01v8_lvt, pfet_01v8_lvt, nfet_01v8, pfet_01v8, nfet_03v3_nvt or nfet_g5v0d10v5 | required |
| `l` | gate length in um | required |
| `w` | width of one finger in um | 1 |
| `nf` | fingers of one unit | 2 |
| `ratio` | units of the reference, then of each output, such as 1:1:4 | 1:1 |
| `pattern` | centroid or interdigitated | centroid |
| `rows` | 1 or 2 | 1 |
| `dummies` | dummy fingers at each end of each row | 1 |
| `ring` | ptap for nfets, nwell for pfets, none, or shared | the device's own |
| `diode` | the reference's gate tied to its drain | true |
| `name` | cell and subcircuit name | mirror |

Each device has `nf` times its number of the ratio in fingers. Sizes are held to the kit's models as for Pair, and
`ring = "none"` is again only for an nfet mirror without dummies.

The interdigitated pattern spreads each device's fingers evenly along the row. The centroid pattern in one row is
symmetric about the row's middle. It needs an even finger count for all devices but one, and that device takes the
middle finger. With the default of two fingers a unit, every ratio fits. In two rows each device puts half its
fingers in each row, so every count must be even. The second row of a centroid is the first turned through 180
degrees about the middle of the pair of rows, which makes every device's centroid the same point in x and in y.
The second row of an interdigitated mirror repeats the first.

### Ports

| Port | Net | Layer |
|---|---|---|
| IN | the reference's drain, and the common gate when diode-connected | met2 bus under the row |
| G | the common gate, only when `diode` is false | met2 bus over the row |
| OUT1, OUT2, ... | the drain of each output, in the order of the ratio | met2 buses under the row |
| S | common source | met2 bus under the row |
| B | body, the ring and every dummy terminal | met1 over the ring |

### Drawing

A row is drawn as for Pair, with every source strip shared and each drain strip shared only by two fingers of one
device. A centroid row is oriented from its middle outwards, its right half the mirror image of its left, so that
the gates and the diffusion breaks lie symmetric as well as the devices. A middle finger stands in an island of its
own. The gate bus of a diode-connected mirror is joined to the IN bus, and in two rows each net's two buses are
joined, by vertical met1 straps beyond the left end of the rows.

### Netlist fragment

The fragment has the ports above and one line for each finger, with `nf=1`, in row order and row by row. Dummies
are shorted devices on B, and no line carries `m=`.

### Gradient figure

`gradient.json` gives the order of each row, with R for the reference and A, B and so on for the outputs, each
device's centroid, and for each output its offset from the reference's centroid in x and in y. For a threshold
gradient of 1 mV/um it gives the threshold difference and the output's ratio error in weak inversion,
exp(−ΔVT / (n UT)) − 1 with n = 1.3 and UT = 25.865 mV, where a positive ΔVT is an output threshold above the
reference's and lowers its current. Every centroid pattern gives zero. An interdigitated 1:1 mirror of single
fingers of l = 2 um puts OUT1 one gate pitch of 2.28 um right of the reference, which is an error of −6.556 %
in x, and `tests/test_mirror.py` holds the figure to this hand calculation.

## CapArray

A CapArray is a set of square MIM units of one size, cap_mim_m3_1, grouped into one or two capacitors whose units
share a common centroid. One or more rings of dummy units surround the active units, and a shield plane on a
lower metal lies under the whole array.

    fiemo caparray --dev cap_mim_m3_1 --units 8 --split 1:1 --shield met2
    CapArray(dev="cap_mim_m3_1", units=8, split="1:1", shield="met2").place(cell)

### Parameters

| Parameter | Meaning | Default |
|---|---|---|
| `dev` | cap_mim_m3_1 | cap_mim_m3_1 |
| `units` | active units, dummies not counted | 8 |
| `split` | units of each group, one group such as 1 or two such as 1:1 | 1:1 |
| `shield` | layer of the plane under the array, met1 or met2 | met2 |
| `unit` | side of one square unit in um | 5 |
| `dummies` | rings of dummy units round the active units | 1 |
| `name` | cell and subcircuit name | caparray |

The split must divide the units, so 1:1 with eight units gives two capacitors of four. A split of more than two
groups is refused, as is one where both groups have an odd count, because such groups cannot share a centroid.
The unit side runs from 1 um (capm.1) to 20 um on the 5 nm grid. met3 carries the bottom plates and met4 the top
plates' routing, so neither can be the shield.

### Ports

| Port | Net | Layer |
|---|---|---|
| TOP1, TOP2 | top plates of group 1 and group 2 | met4 strap at the array's left and right side |
| BOTTOM1, BOTTOM2 | bottom plates of group 1 and group 2 | met3 strap under the met4 strap |
| SHIELD | the plane, and both plates of every dummy unit | the shield layer |

A single group has the ports TOP1, BOTTOM1 and SHIELD.

### Drawing

Each unit is a capm square on a met3 plate 0.14 um larger on every side. The top plate rises through an array of
via3 to a met4 pad. Neighbouring capm edges in a row are 1.48 um apart, which keeps two plates the 1.2 um of
capm.2b apart, and the channel between two rows of units holds a met3 track with a met4 track over it for each
group. Units of group 1 reach down into the channel below them and units of group 2 up into the channel above, so
that no stub crosses another net's track. The tracks of one group join in a vertical strap at the array's side,
group 1 on the left and group 2 on the right.

Two equal groups take alternate rows of 1221 and 2112 wherever the shape allows it. Turning such an array through
half a turn then exchanges the groups, and the routing, drawn with the same symmetry, loads both alike. Other
splits place each group symmetrically about the centre on its own.

A dummy unit carries a met3 tab that points away from the middle of the array. A via2 takes the tab down to the
shield, and a via3 joins a met4 jumper from the unit's top plate onto the tab. The shield plane covers everything
drawn with a margin of 0.5 um.

### Netlist fragment

The fragment has the ports above and one line for each unit, `sky130_fd_pr__cap_mim_m3_1` with the unit's w and
l, top plate first as the kit's LVS expects. Dummy units are shorted devices on SHIELD, and no line carries `m=`.

### Gradient figure

`gradient.json` gives the pattern of the active rows, the pitch, each group's centroid from the array's centre and
the offset between them. For a linear gradient of oxide thickness of 0.1 %/um in x or in y, each unit's
capacitance is taken to first order as 1 − 0.001 d, with d its distance in um from the centre along the gradient.
The ratio error of group 1 over group 2 is then the quotient of the two groups' factors at their centroids, less
one. A symmetric common centroid gives zero, as the README array does. `tests/test_caparray.py` holds two
asymmetric placements to hand calculations. A single group has no ratio, and the figure says so.

## Resistor

A Resistor is fiemo's own drawing of a res_high_po resistor as straight segments of one width side by side, joined
in series on met1 at alternate ends, inside a p-tap ring. The converter's bias resistor RB is drawn with it. It is
a drawing for blocks, with no command of its own.

    Resistor(dev="res_high_po", w=0.35, length=40, segments=70, ring="ptap", name="rb").place(cell)

| Parameter | Meaning | Default |
|---|---|---|
| `dev` | res_high_po | res_high_po |
| `w` | width, one of 0.35, 0.69, 1.41, 2.85 and 5.73 um, each a model of its own | 0.35 |
| `length` | body of one segment in um, the model's l, at least 0.51 um | 40 |
| `segments` | segments in series | 4 |
| `ring` | ptap or none | ptap |
| `name` | cell and subcircuit name | resistor |

| Port | Net | Layer |
|---|---|---|
| A | the first segment's free end | met1 over its head |
| B | the last segment's free end | met1 over its head |
| SUB | the ring, and the model's third terminal | met1 over the ring |

Each segment is poly under the POLYRES marker (66/13) for its body, with a p+ head of 2.08 um at each end that
carries the contact slots of 0.19 by 2.0 um that rpm.1g to rpm.1k give its width, one at 0.35 and 0.69 um and
eight at 5.73 um. One rpm, psdm and npc
box covers all the segments. The pitch is the width plus the greatest of the rules that two heads meet side by
side, which at 0.35 um is the slot spacing of licon.2c and gives 0.70 um. Magic extracts each segment as the
fixed-width model with the drawn body length. The fragment lists the segments in series from A to B, one line
each with its `l`.

signoff's LVS merges series resistors before netgen compares them, so it matches a string by its total length
only. `fiemo.resistor.chain` reads the segments of a string in order from one end, and `tests/test_ptat.py`
compares RB's extracted string with the schematic's segment by segment in its place. The audit does not check a
resistor's ring, because it judges a ring by the diffusion that it encloses and a poly resistor has none.

## Shared rings

A block may enclose several primitives of one ring type in one ring instead of a ring each. Each primitive is then
drawn with `ring = "shared"`, which draws its rows, dummies and ties but no ring, and for a pfet an nwell 0.6 um
round its rows. `fiemo.placement.Group` stacks such primitives bottom to top 0.4 um apart, each a cell of its own,
draws one ring round them all labelled with the rail's name, and runs every dummy tie out to that ring. The block's
ring list names the shared ring for each primitive, with the rail's name as its rail, and the audit judges each as
it judges a ring of its own. A primitive whose ring a planted fault removes keeps a ring of its own, marked
`own = true`, as the next section says.

## Audit

`fiemo audit GDS --rings LIST` checks the layout alone. The list is a TOML file beside the cell's source,
`designs/primitives/NAME.audit.toml`, with one `[[ring]]` entry for each cell that needs a ring, giving the cell,
the ring type (`ptap` or `nwell`) and the rail label, and one `[[array]]` entry for each MIM array, giving the
cell and the rail of its dummy units. The audit fails a cell whose ring

- is not one closed loop of tap around all the cell's diffusion,
- is not tapped, that is, has a stretch of its centre line longer than 1.5 um, corners included, without a
  contact,
- lacks the implant or well of its type, or
- does not reach its rail label through contacts and metal.

It also fails any gate whose poly reaches no diffusion, tap or labelled pin. A missing or unreadable GDS or
list ends with exit status 2, a failed check with 1. The report starts with `AUDIT PASS` or `AUDIT FAIL`.

Any closed loop that holds all the cell's diffusion counts as its ring, so a loop shared with neighbouring cells
would pass for a ring that has been lost. A `[[ring]]` entry with `own = true` therefore fails, under the rule
`own`, when its loop also holds diffusion of any other cell of the list, and the finding names those cells. The
key takes `true` or `false` and defaults to `false`, and any other value fails when the list is read.

### Capacitor plates

A floating dummy plate changes no simulated figure, since extraction gives R and C only, so the audit traces both
plates of every MIM unit of a listed array. The top plate runs from the capm through the via3 that land on it to
met4 and on. The bottom plate runs from the met3 under the capm through via2 and the via3 that land off capm. A
unit whose two plates are on one net is a dummy. The audit fails an array in which

- a plate of any unit reaches no labelled pin,
- a dummy's net does not carry the array's rail label,
- a capm has no met3 under it, or
- the listed cell holds no capm.

Each finding names the unit by the centre of its capm, and the report counts the units and dummies of each array.
The audit does not look for shorts, so a dummy net that also carries another port passes it. LVS catches such a
short, since the dummy then stands between two ports.

### Tapped rings

The audit follows the ring's centre line, which keeps half the tap's width from each edge of the ring's hole,
and counts each contact at the nearest point of that line. A failure names the stretch by its two ends and its
length, and the report gives the longest stretch of each ring.

The ring holds the substrate or well under the fingers at the rail only where it is contacted. Along a stretch
without contacts the tap reaches the rail through its own diffusion, so substrate current collected there lifts
the body potential beside the stretch, and the fingers facing it no longer see the body that their partners
see. A side that has lost its contacts leaves its fingers tied through the substrate alone, which is the error
that the check exists to catch. A stretch of 1.5 um keeps every point of the tap within 0.75 um of a contact.
Through the 0.17 um wide tap that the kit's generator draws, that is 4.4 squares, or about 870 ohm at the kit's
typical 197 ohm per square of p-type diffusion. The value also stands above the corners of the kit's Magic
generator, whose rings carry contacts at the minimum pitch along each side and none round the corners. Over 336
sizes, `study/kit_rings.py` measured their longest stretch at 0.980 to 1.275 um (report in
`study/kit_rings.txt`). A ring drawn at the contact pitch passes with three neighbouring contacts missing
(1.36 um) and fails with four (1.70 um).

fiemo's own rings are not drawn to the maximum. They keep their contacts at the contact pitch of 0.34 um from
corner to corner, so their longest stretch is 0.34 um.

## Sign-off of the primitives

`signoff/primitives.toml` holds thirteen cells, whose parameters are in `designs/primitives/cells.toml`. Every cell
passes the kit's DRC in KLayout and Magic and LVS with sizes, and `make check` runs the audit on each cell against
its list before signoff.

| Cell | What it is | Bench |
|---|---|---|
| pair_nfet | the README's pair | mismatch |
| pair_pfet | the same pair of pfet_01v8_lvt in an nwell ring | mismatch |
| pair_nfet_core, pair_pfet_core | minimum core gates, with two dummies and with single alternating fingers | none |
| pair_nfet_centroid | a 1:4 centroid row | none |
| pair_nfet_rows | the PTAT core's 1:10 self-cascode folded into three rows, 31.6 by 21.7 um, 687 um² in `.ci/run` on a clean clone of commit 6f7c1ec | none |
| pair_pfet_short | a minimum-length low-threshold pfet | none |
| mirror_pfet | the README's mirror, the converter's charge source | mirror |
| mirror_nfet | an nfet_01v8_lvt 1:1:1 centroid mirror in a ptap ring, the converter's discharge sink | mirror |
| mirror_nfet_rows | an nfet_01v8_lvt 1:1:4 mirror in two rows | mirror |
| mirror_pfet_gate | a 1:2 pfet mirror in two interdigitated rows with its gate on port G | none |
| caparray | the README's capacitor array | caparray |
| caparray_split | the same array split 1:3 | caparray |

The transistor cells are extracted with wire resistance (`parasitics = "rc"`) and the capacitor array with
capacitance only, because Magic's resistance extraction can fail on a cell without transistors.

The mismatch bench biases both halves of pair_nfet and pair_pfet alike. The nfet pair has 0.55 V on both gates and
the pfet pair 0.6 V below the supply, each with 0.5 V across the drains, at a 1.0 V supply. The mirror bench feeds
each reference 20 nA, the converter's charge current, and holds every output at its reference's drain voltage. A
row holds each output's current against its ratio. The capacitor bench drives both bottom plates from one source,
holds both top plates at AC ground and compares the currents into them. caparray_split is compared against a
third of its second group and printed without a limit.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| nfet_mismatch, % | at most 0.1 | 0.00015 | 0.00011 | 0.00019 |
| pfet_mismatch, % | at most 0.1 | 0.00011 | 0.00005 | 0.00023 |
| mirror_pfet_out1, % | at most 0.1 | 0.0049 | 0.0050 | 0.0049 |
| mirror_pfet_out2, % | at most 0.1 | 0.0025 | 0.0025 | 0.0025 |
| mirror_nfet_out1, % | at most 0.1 | 0.0000007 | 0.0000008 | 0.0000007 |
| mirror_nfet_out2, % | at most 0.1 | 0.0023 | 0.0023 | 0.0023 |
| mirror_nfet_rows_out1, % | at most 0.1 | 0.0024 | 0.0024 | 0.0025 |
| mirror_nfet_rows_out2, % | at most 0.1 | 0.0017 | 0.0017 | 0.0017 |
| caparray_ratio, % | at most 0.1 | 0 | 0 | 0 |
| caparray_split_ratio, % (stretch) | none | 1.08 | 0.94 | 1.25 |

The stretch rows print the spread over 40 mismatch samples at tt and have no limit.

| Row | Sigma, % |
|---|---|
| nfet_mismatch_sigma | 2.73 |
| pfet_mismatch_sigma | 3.21 |
| mirror_pfet_out1_sigma, mirror_pfet_out2_sigma | 11.9, 9.47 |
| mirror_nfet_out1_sigma, mirror_nfet_out2_sigma | 9.51, 8.90 |
| mirror_nfet_rows_out1_sigma, mirror_nfet_rows_out2_sigma | 11.2, 9.26 |
| caparray_ratio_sigma | 0.061 |

The figures come from `signoff run signoff/primitives.toml`, as `make check` runs it on the release that added the
Mirror and CapArray, in `build/signoff/primitives/spec/values.csv`. The drain current at tt is 1.50 uA for each
nfet pair side and 0.73 uA for each pfet pair side. The reference of mirror_pfet sits at 0.654 V at tt, and those
of the nfet mirrors at 0.359 V.

The mirrors hold their ratio after extraction to a few thousandths of a percent, but the spread between devices
is far larger. At 20 nA a unit of two fingers of 1 by 2 um works in weak inversion, where a threshold difference
moves the current by about 3 % a millivolt, so the README's unit size gives a sigma of 9 to 12 %. A block that
needs a closer match takes larger units.

The array's ratio is exact because the two groups' routing is the same shape turned through half a turn, not
because the routing adds little. The bench reads 224.62 fF for each group at tt, against 4 × 53.05 fF = 212.2 fF
of MIM from the kit's model (2 fF/um² over the unit grown by 0.15 um), so each group carries about 12 fF of wiring
from its top plate to the bottom plates, most of it where a met4 track runs over a met3 track. A split into
unequal groups has no such symmetry, and caparray_split misses its ratio by about 1 %.

