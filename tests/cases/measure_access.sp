access_time test: known edges
* ============================================================================
* measure_access.sp    access_time against edges of known timing
* ============================================================================
* Read A: wordline wla rises through 0.9 V at 10.5 ns, output outa rises
* through 0.9 V at 13.5 ns (3 ns).  Read B: wlb at 50.5 ns, outb falls through
* 0.9 V at 55.5 ns (5 ns).

Vwla wla 0 PWL(0 0 10n 0 11n 1.8)
Vouta outa 0 PWL(0 0 13n 0 14n 1.8)
Vwlb wlb 0 PWL(0 0 50n 0 51n 1.8)
Voutb outb 0 PWL(0 1.8 55n 1.8 56n 0)
.tran 10p 80n

.control
run
let failed = 0

* worst of 3 ns then 5 ns
let access_worst_ns = 0
benches/measure/access_time wla outa rise 5n 40n 1.8
let first_ns = access_read_ns
benches/measure/access_time wlb outb fall 45n 79n 1.8
let worst_up_ns = access_worst_ns

* worst of 5 ns then 3 ns
let access_worst_ns = 0
benches/measure/access_time wlb outb fall 45n 79n 1.8
benches/measure/access_time wla outa rise 5n 40n 1.8
let worst_down_ns = access_worst_ns
let clean_failed = failed

* a swapped edge and a missing node must fail
let access_worst_ns = 0
benches/measure/access_time wla outa fall 5n 40n 1.8
let swapped_ns = access_worst_ns
let swapped_failed = failed - clean_failed
benches/measure/access_time wla nothing rise 5n 40n 1.8
let missing_ns = access_read_ns
let missing_failed = failed - clean_failed - swapped_failed

print first_ns worst_up_ns worst_down_ns clean_failed swapped_ns swapped_failed missing_ns missing_failed
.endc
.end
