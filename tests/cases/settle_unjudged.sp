deck that no settle_us row judges
.control
tran 1n 5u 0 1n
let settle_from = 1u
* settle: time for s to stay within settle_band of settle_target after settle_from
.endc
.end
