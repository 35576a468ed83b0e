Complex one-pole test network read through the quadrature combiner
* The network of noise_complex.sp, with the pole at pole times 13 MHz, so
* pole=-1 mirrors it to -13 MHz. Only the two input resistors are noisy.
.param pole=1 cap=1p gcross={pole*2*3.141592653589793*13meg*cap} gload={abs(gcross)/50}
.include ../../benches/combiner.sp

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

* combiner on single-ended channels
xcombiner yi 0 yq 0 comb combiner

* two more combiners fed straight from quadrature sources at +13 and -13 MHz
xahead si 0 sq 0 ahead combiner
vmirrori mi 0 dc 0 ac 1
vmirrorq mq 0 dc 0 ac 1 90
xmirror mi 0 mq 0 mirror combiner

.control
ac lin 3 12meg 14meg
wrdata gain.txt v(yi) v(yq) v(comb) v(ahead) v(mirror)
noise v(yi) vi lin 3 12meg 14meg
setplot noise1
wrdata noise_i.txt onoise_spectrum
noise v(comb) vi lin 3 12meg 14meg
setplot noise3
wrdata noise_combined.txt onoise_spectrum
.endc

.end
