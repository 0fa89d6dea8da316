write_time test: known node crossings
* ============================================================================
* measure_write.sp    write_time against cell nodes of known timing
* ============================================================================
* Write A: wordline wla rises through 0.9 V at 10.5 ns; qa falls and qba
* rises, crossing at 11.5 ns, and qa passes 0.36 V (20%) at 11.8 ns, so the
* write completes 1.3 ns after the wordline.  Write B: wlb at 30.5 ns, nodes
* cross at 32.17 ns and qbb passes 0.36 V at 32.72 ns (2.22 ns).  Write C never
* completes.

Vwla wla 0 PWL(0 0 10n 0 11n 1.8)
Vqa qa 0 PWL(0 1.8 11n 1.8 12n 0)
Vqba qba 0 PWL(0 0 11n 0 12n 1.8)
Vwlb wlb 0 PWL(0 0 30n 0 31n 1.8)
Vqb qb 0 PWL(0 0 31.5n 0 32.5n 1.8)
Vqbb qbb 0 PWL(0 1.8 31.5n 1.8 32.5n 0.9 32.722n 0.36 33n 0)
Vwlc wlc 0 PWL(0 0 50n 0 51n 1.8)
Vqc qc 0 PWL(0 1.8 51n 1.8 52n 1.2)
Vqbc qbc 0 PWL(0 0 51n 0 52n 0.6)
.tran 10p 70n

.control
run
let failed = 0

let write_worst_ns = 0
benches/measure/write_time wla qa qba 5n 20n 1.8
let first_ns = write_cell_ns
benches/measure/write_time wlb qbb qb 25n 45n 1.8
let worst_up_ns = write_worst_ns
let write_worst_ns = 0
benches/measure/write_time wlb qbb qb 25n 45n 1.8
let second_ns = write_cell_ns
benches/measure/write_time wla qa qba 5n 20n 1.8
let worst_down_ns = write_worst_ns
let clean_failed = failed

benches/measure/write_time wlc qc qbc 45n 69n 1.8
let stuck_ns = write_cell_ns
let stuck_failed = failed - clean_failed
benches/measure/write_time wla qba qa 5n 20n 1.8
let swapped_ns = write_cell_ns
let swapped_failed = failed - clean_failed - stuck_failed

print first_ns second_ns worst_up_ns worst_down_ns clean_failed stuck_ns stuck_failed swapped_ns swapped_failed
.endc
.end
