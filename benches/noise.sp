Zebret cell bias noise estimate
* ------------------------------------------------------------------------------
* noise.sp    Noise of the cell bias in retention, from .noise
* ------------------------------------------------------------------------------

.include rails.inc

vdd VDD 0 {vdd} ac 0

vjoin_f sense_vsl vsl 0
vjoin_h sense_vm  vm  0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The operating point is taken with KLU by a transient from the written state,
* as in the stability bench, because gmin stepping can end at the middle of
* the written cells. .noise refuses KLU, and with the sparse solver that
* transient left every cell at q = qb at ss, -40 C. So the deck switches to
* the sparse solver only after the operating point, with the transient start
* turned off, and the noise analysis starts from the solution already found.
.control
set num_threads = 1
option gminsteps=0 srcsteps=0
optran 1 0 0 200n 16u 0
op
let bias_mv = 1000*(v(vm) - v(vsl))
echo "bias_mv = $&bias_mv"
optran 0 0 0 200n 16u 0
option sparse

noise v(vm, vsl) vdd dec 20 1 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata bias_noise.txt onoise_spectrum
let density_1k  = onoise_spectrum[60]
let density_1m  = onoise_spectrum[120]
let density_1k_nv  = density_1k*1e9
let density_1m_nv  = density_1m*1e9
echo "density_1khz_nv = $&density_1k_nv"
echo "density_1mhz_nv = $&density_1m_nv"
setplot noise2
let total_uv = onoise_total*1e6
echo "noise_1hz_100mhz_uv = $&total_uv"

* The cell count below reads an operating point taken again with the noise
* analysis's solver and settings, from the state that the noise analysis left.
op
.endc

.include ../build/spice/array_unresolved_op.inc

.end
