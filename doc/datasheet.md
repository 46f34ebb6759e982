# BGMI pixel datasheet

The pixel integrates its detector current on CINT for exactly 50 us and is read through its native source follower onto the column line. The rows of a tile run a rolling frame, so that every pixel integrates for the same time and no row waits for the others to be read.

## Rolling frame

Each column is shared by the 8 rows of the tile, and the rows take turns on it in slots of 6.7 us, so the frame lasts 53.6 us. During its slot a row is selected (SELB low) and the column's 0.5 uA sink is on. The row is read, reset and released inside its own slot, in this order.

| event, counted from the start of the row's slot | time |
| --- | --- |
| SELB falls, the column sink turns on | 0 |
| read of the signal level on COL, 50 us after the row's last release | 3.0 us |
| RSTB falls, right after the read | 3.0 us |
| RSTB rises, the integration window starts | 6.6 us |
| SELB rises, the column sink turns off | 6.7 us |
| next read of the row | 56.6 us |

| quantity | value | why |
| --- | --- | --- |
| integration window | 50.0 us, from the rise of RSTB to the read | sets the full-scale swing with CINT and 10 nA |
| reset | 3.6 us | at most 5 us, so that the read and the reset fit in the slot |
| settling before the read | 3.0 us | COL may have to fall by 0.45 V, and the 0.5 uA sink slews a 2 pF column at 0.25 V/us |
| slot | 6.7 us | (50 us + 3.6 us) / 8 |

RSTB is released only while its row is selected and COL has settled at the pixel's own reset level. A pixel whose reset ends while another row drives COL takes that row's level through the follower's gate capacitance (see case 2 in the design review table).

Do not reset every row at once and read them in turn. The later rows then integrate longer, and at the low MIM corner their INT runs under the mirror's floor (case 1 of the design review table).
