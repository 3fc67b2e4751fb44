* a card that is not a transistor
.subckt cell a b
R1 a b 1k
.ends
