* Stand-in that defines another cell, so the bench's symdiff_ota is missing

.subckt symdiff_other vdd vss inp inn out nbias
Gout vss out inp inn 177n
.ends
