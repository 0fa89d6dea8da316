sense_margin and read_output test: known levels
* ============================================================================
* measure_sense.sp    sense_margin and read_output against known levels
* ============================================================================
* Sense enable rises through 0.7 V at 10.5 ns and 30.5 ns.  At 10.5 ns bl is
* 0.70 V and blb 0.20 V (500 mV for data 1); at 30.5 ns bl is 0.10 V and blb
* 0.35 V (250 mV for data 0).  The output is high from 12 ns to 25 ns.

Vsae sae 0 PWL(0 0 10n 0 11n 1.4 12n 1.4 13n 0 30n 0 31n 1.4 32n 1.4 33n 0)
Vbl bl 0 PWL(0 0.7 20n 0.7 21n 0.1)
Vblb blb 0 PWL(0 0.2 20n 0.2 21n 0.35)
Vout out 0 PWL(0 0 11n 0 12n 1.4 24n 1.4 25n 0)
.tran 10p 40n

.control
run
let failed = 0

let sense_worst_mv = 1e6
benches/measure/sense_margin sae bl blb 1 5n 20n 1.4
let one_mv = sense_read_mv
benches/measure/sense_margin sae bl blb 0 25n 39n 1.4
let worst_up_mv = sense_worst_mv
let sense_worst_mv = 1e6
benches/measure/sense_margin sae bl blb 0 25n 39n 1.4
benches/measure/sense_margin sae bl blb 1 5n 20n 1.4
let worst_down_mv = sense_worst_mv
let wrong_sign_mv = 0
benches/measure/sense_margin sae bl blb 0 5n 20n 1.4
let wrong_sign_mv = sense_read_mv
let clean_failed = failed
benches/measure/sense_margin sae bl blb 1 14n 20n 1.4
let missing_mv = sense_read_mv
let missing_failed = failed - clean_failed

let read_wrong = 0
benches/measure/read_output out 18n 1 1.4
benches/measure/read_output out 30n 0 1.4
let right_reads = read_wrong
benches/measure/read_output out 18n 0 1.4
benches/measure/read_output out 30n 1 1.4
let wrong_reads = read_wrong - right_reads
let before_missing = failed
benches/measure/read_output nothing 18n 1 1.4
let missing_read_failed = failed - before_missing

print one_mv worst_up_mv worst_down_mv wrong_sign_mv clean_failed missing_mv missing_failed
print right_reads wrong_reads missing_read_failed
.endc
.end
