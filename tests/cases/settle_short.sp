deck of 1 us after settle_from for the settle check
.control
tran 1n 2u 0 1n
let settle_from = 1e-6
* settle: time for s to stay within settle_band of settle_target after settle_from
.endc
.end
