# Ulucap: guard-ring check

## 1. Description

The guard-ring check judges the layout of the OTA's input pair on a SKY130 GDS. Every device whose gate is on
INP or INN must lie inside a closed ring of tap. The ring must be contacted up to metal1 on each of its four
sides and tied to its rail. The geometry is judged inside KLayout.

## 2. Operation

The check is started with `ulucap check-guard GDS`, which judges the cell ota_fc unless `--cell` names another.
It runs KLayout in batch mode (`klayout -zz -rx`) with the GDS and the cell name passed as variables.

Each finding is printed on its own line, which starts with "guard ring:". The verdict is the last line and the
exit code, as listed below.

| Case | Last line | Exit code |
|------|-----------|-----------|
| Every pair device is inside a contacted, tied ring | guard ring: PASS | 0 |
| A rule is broken | guard ring: FAIL (reason) | 1 |
| The GDS is missing, is not a GDSII stream, cannot be read, or lacks the cell | guard ring: FAIL (reason) | 1 |
| The check crashes inside KLayout | guard ring: FAIL (the check crashed: ...) | 1 |
| KLayout ends without a verdict line | guard ring: FAIL (reason) | 1 |
| klayout is not on PATH | none, the message goes to stderr | 2 |

Only a KLayout run that exits 0 and ends with the line "guard ring: PASS" is a pass. Every other ending is a
failure.

## 3. Layers

The check reads the SKY130 GDS layers below.

| Layer | GDS layer/datatype | Use |
|-------|--------------------|-----|
| nwell | 64/20 | tells an n-tap ring from a p-tap ring |
| diff | 65/20 | device diffusion |
| tap | 65/44 | ring |
| poly | 66/20 | gate |
| licon1 | 66/44 | contact from poly, diff and tap to li1 |
| li1 | 67/20 | local interconnect |
| mcon | 67/44 | contact from li1 to met1 |
| met1 to met5 | 68/20 to 72/20 | metal |
| via to via4 | 68/44 to 71/44 | cuts between the metals |

Texts are read on the label (x/5), pin (x/16) and drawing (x/20) datatypes of poly, li1 and met1 to met5.

## 4. Rules

### 4.1 Nets

The cell is flattened. A text of the top cell names the net of the shape under it on the text's own layer. Poly,
diff outside poly and tap connect to licon1, and licon1 connects to li1. From li1 the layers connect in a stack
through mcon, met1, via, met2, via2, met3, via3, met4 and via4 up to met5. The n-well connects nothing, so no
ring can be tied through the well.

### 4.2 Pair

A pair gate is poly on the net of an INP or INN label, where it overlaps diff. The device of a gate is the gate
and the diff that it sits on. Both labels must be found, and each must have at least one gate. A label on no
shape is reported as a finding.

### 4.3 Closed ring

A ring is a merged tap polygon with a hole. A device is inside a ring when it lies wholly in the hole. A tap
polygon without a hole around a gate is reported as an open ring.

### 4.4 Sides

The sides of a ring are the tap beside the hole's bounding box. They are the left, right, bottom and top strips
between the hole's box and the ring's outer box, with the corners excluded.

### 4.5 Contacted

Each of the four sides must carry a licon1 wholly on the ring's tap and covered by li1. An mcon must sit wholly
on that li1, and met1 must cover that mcon. The first missing step of each side is reported.

### 4.6 Tied

An n-tap ring lies wholly in n-well. On each side, one of its mcon must have its met1 on a net labelled VDD. A
p-tap ring lies clear of n-well and must be tied the same way to VSS. A ring that crosses the n-well edge fails.

### 4.7 Verdict

Every pair device must be inside a ring that is contacted and tied. The failure line names the count of pair
gates that lack such a ring and the first of them.

## 5. Test cases

The layouts below are drawn and judged by tests/test_guard_ring.py, together with a missing, a garbled and a
truncated GDS, a missing cell and a missing klayout.

| Layout | Verdict |
|--------|---------|
| Closed n-tap ring around the pair, tied to VDD | PASS |
| Ring with a gap of one contact pitch, or of 10 nm | FAIL, open ring |
| No ring | FAIL |
| One side without licon1 | FAIL |
| One side with a single licon1 | PASS |
| One side without mcon | FAIL |
| Ring tied to no rail, or an n-tap ring tied to VSS | FAIL |
| p-tap ring tied to VSS | PASS |
| No INP or INN label | FAIL |
| A third transistor outside the ring, not on the pair | PASS |
| A third transistor outside the ring, with its gate on INP | FAIL |
| Each pair device in its own ring | PASS |
| Rings of the kit's Magic generator with via coverage | PASS |
| Rings of the kit's Magic generator by default, which stop at li1 | FAIL |
