* Bias bench of the scheme cell tests that prints a garbled figure
V1 a 0 1
R1 a 0 1k
.control
op
echo "idd_na = 1.2.3"
.endc
.end
