* sense_offset.sp  Input offset of one sense amplifier with its loads
* ==============================================================================

.include ../build/xschem/sense_amp.spice
.include ../build/xschem/dout_latch.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vsupply  vdd_source 0 {vdd}
rsupply  vdd_source vddp 0.5
vsupplyw vddw_source 0 {vdd}
rsupplyw vddw_source vdd 0.5
vclamp   clamp 0 0
vwen     wen   0 0

* ------------------------------------------------------------------------------
* Bitlines
* ------------------------------------------------------------------------------
* Each bitline is held by its source through 20 kohm, about a read cell, so
* the amplifier's kick at SAE lands on a loaded bitline. The loads are those
* of the unshielded array (about 13 fF to ground, 8.1 fF between BL and BLB);
* the shielded array's slice gives 10.6 and 13.2 fF with 0.16 fF between them,
* which this bench does not carry yet.
vbl      bl_source  0 {vdd - 0.1}
vblb     blb_source 0 {vdd - 0.1}
rbl      bl_source  bl  20k
rblb     blb_source blb 20k
xc_bl    bl  0   cparasitic c=13f
xc_blb   blb 0   cparasitic c=13f
xc_pair  bl  blb cparasitic c=8.1f

* ------------------------------------------------------------------------------
* Amplifier and output latch
* ------------------------------------------------------------------------------
* SAE rises in 80 ps, as in the split bench at sf, through the resistance of
* its driver, and carries the gates and wire of the other 15 columns, as the
* split bench's SAE load scaled from 14 columns to 15. Each run starts
* from the operating point, so the sense nodes have settled to the bitlines
* when SAE rises at 0.1 ns.
vsae     sae_source 0 pwl(0 0 0.1n 0 0.18n {vdd})
rsae     sae_source sae 100
xc_sae   sae 0 cparasitic c=97f
xsa      bl blb sae wen sn snb vddp 0 vdd sense_amp
xdl      sn snb sae clamp q vddp 0 dout_latch
xc_q     q 0 cparasitic c=10f

* ------------------------------------------------------------------------------
* Switching level of the output latch's input inverter
* ------------------------------------------------------------------------------
* A second latch, its sense inputs forced and its CLAMP high, gives the level
* at which sn_low crosses half supply.
vforce   force 0 0
vforceb  forceb 0 {vdd}
xdl_level force forceb 0 vdd q_level vddp 0 dout_latch

.option rshunt=1e12

.control
save sn snb sae vddp xdl_level.sn_low

* ------------------------------------------------------------------------------
* Bisection of the differential input, BL above BLB when positive
* ------------------------------------------------------------------------------
* The first two runs check that the amplifier resolves both ends of the
* range fully and the right way, and the offset is left at 999 mV otherwise.
* Near the offset the latch may still be resolving at the end of a run, so
* the bisection takes the sign alone.
let common = @vbl[dc]
let low = -0.08
let high = 0.08
let offset_mv = 999
let ends_ok = 1
let step = 0
while step lt 10
  let input = (low + high) / 2
  if step eq 0
    let input = high
  end
  if step eq 1
    let input = low
  end
  let bl_level = common + input / 2
  let blb_level = common - input / 2
  alter vbl dc = $&bl_level
  alter vblb dc = $&blb_level
  tran 5p 0.6n 0 20p
  let last = length(time) - 1
  let decided = v(sn)[last] - v(snb)[last]
  let resolved = abs(decided) gt 0.5 * v(vddp)[last]
  set decided_text = $&decided
  set resolved_text = $&resolved
  destroy
  setplot const
  let decided = $decided_text
  let resolved = $resolved_text
  if step eq 0
    let ends_ok = ends_ok * resolved * (decided gt 0)
  end
  if step eq 1
    let ends_ok = ends_ok * resolved * (decided lt 0)
  end
  if step gt 1
    if decided gt 0
      let high = input
    else
      let low = input
    end
  end
  let step = step + 1
end
if ends_ok eq 1
  let offset_mv = 1000 * (low + high) / 2
end
echo "offset_mv = $&offset_mv"
let offset_abs_mv = abs(offset_mv)
echo "offset_abs_mv = $&offset_abs_mv"

* ------------------------------------------------------------------------------
* Switching level
* ------------------------------------------------------------------------------
let top = @vforceb[dc]
dc vforce 0 $&top 10m
let half = top / 2
meas dc latch_level when v(xdl_level.sn_low)=half fall=1
let latch_level_mv = 1000 * latch_level
echo "latch_level_mv = $&latch_level_mv"

rusage
.endc

.end
