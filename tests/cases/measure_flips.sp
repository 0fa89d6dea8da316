flips test: three cells of known history
* ============================================================================
* measure_flips.sp    flips against cells of known history
* ============================================================================
* Cell 0 starts at 1, is written to 0 at 15 ns and stays there.  Cell 1
* starts at 0 and flips on its own at 25 ns, while cell 0 is written (an
* unselected flip), then flips back at 35 ns during a read (a read flip).
* Cell 2 starts at 1 and is written to 0 at 45 ns but never flips (a write
* failure).  Checks at 5, 20, 30, 40 and 50 ns.

Vq0  q0  0 PWL(0 1 15n 1 15.2n 0)
Vqb0 qb0 0 PWL(0 0 15n 0 15.2n 1)
Vq1  q1  0 PWL(0 0 25n 0 25.2n 1 35n 1 35.2n 0)
Vqb1 qb1 0 PWL(0 1 25n 1 25.2n 0 35n 0 35.2n 1)
Vq2  q2  0 1
Vqb2 qb2 0 0
.tran 10p 60n

.control
run
let failed = 0
set flip_nodes = ( q0 qb0 q1 qb1 q2 qb2 )
let expected = vector(3)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let check_at = vector(5)
let check_word = vector(5)
let check_write = vector(5)
let check_data = vector(5)
* before any access, write of cell 0, write of cell 0 again, read of cell 1,
* write of cell 2
let check_at[0] = 5n
let check_word[0] = -1
let check_at[1] = 20n
let check_word[1] = 0
let check_write[1] = 1
let check_data[1] = 0
let check_at[2] = 30n
let check_word[2] = 0
let check_write[2] = 1
let check_data[2] = 0
let check_at[3] = 40n
let check_word[3] = 1
let check_at[4] = 50n
let check_word[4] = 2
let check_write[4] = 1
let check_data[4] = 0
benches/measure/flips
let clean_failed = failed
let history_read_flips = read_flips
let history_unselected_flips = unselected_flips
let history_write_failures = write_failures

* a check after the end of the run and a missing node must fail
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let check_at[4] = 70n
benches/measure/flips
let late_failed = failed - clean_failed
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let check_at[4] = 50n
set flip_nodes = ( q0 qb0 q1 qb1 q2 nothing )
benches/measure/flips
let missing_failed = failed - clean_failed - late_failed

print history_read_flips history_unselected_flips history_write_failures clean_failed late_failed missing_failed
.endc
.end
