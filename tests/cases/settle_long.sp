deck of 1.01 us after settle_from for the settle check
.control
tran 1n 2.01u 0 1n
let settle_from = 1u
* settle: time for s to stay within settle_band of settle_target after settle_from
.endc
.end
