printed figures of every kind
v1 a 0 1
r1 a 0 1k
.control
op
echo "gain_db = 1.25"
echo "noise_uvrms = nan"
.endc
.end
