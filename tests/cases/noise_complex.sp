Complex one-pole test network for the noise referral
* Ideal elements only, a test network and not the IP. The two input
* resistors are the only noisy elements. The pole sits at +13 MHz with
* C = 1 pF, G0 = 2 pi 13 MHz C and G = gm = G0/50, so the image is 40 dB down.
.param cap=1p gcross={2*3.141592653589793*13meg*cap} gload={gcross/50}

* quadrature source, Q lags I
vi si 0 dc 0 ac 1
vq sq 0 dc 0 ac 1 -90

* noisy input resistors
ri si xi 1k
rq sq xq 1k

* I channel
gini 0 yi xi 0 {gload}
rli yi 0 {1/gload} noisy=0
ci yi 0 {cap}
gcrossi yi 0 yq 0 {gcross}

* Q channel
ginq 0 yq xq 0 {gload}
rlq yq 0 {1/gload} noisy=0
cq yq 0 {cap}
gcrossq 0 yq yi 0 {gcross}

.control
ac lin 3 12meg 14meg
wrdata gain.txt v(yi)
noise v(yi) vi lin 3 12meg 14meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc

.end
