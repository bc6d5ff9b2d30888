* Nominal own 1 dB input of the sliding mode
* slide_mismatch includes this inside .control. It sets p1db_dbm in the const plot to the available input
* (dBm) at which the nominal slide bench finds its own 1 dB point at this corner, and p1db_found to 1, or
* p1db_found to 0 when the corner is none of the five. The corner is told by vdd_core and the temperature.
*
* Benches share no results, so a mismatch sample cannot read the slide bench's figure at run time. The
* values below are copied from pin_p1db_slide_dbm of the nominal slide bench, every drawn block extracted,
* and must be copied again whenever a cell changes. The slide_mismatch post script fails a nominal run whose
* compression at this input lies more than 0.1 dB from 1 dB, so `make sim` shows a stale entry at tt.
setplot const
let p1db_core = vector(5)
let p1db_temp = vector(5)
let p1db_input = vector(5)

* tt
let p1db_core[0] = 1.2
let p1db_temp[0] = 27
let p1db_input[0] = -4.528
* ss_hot
let p1db_core[1] = 1.08
let p1db_temp[1] = 105
let p1db_input[1] = -3.765
* ss_cold
let p1db_core[2] = 1.08
let p1db_temp[2] = -40
let p1db_input[2] = -5.513
* ff_cold
let p1db_core[3] = 1.32
let p1db_temp[3] = -40
let p1db_input[3] = -4.718
* ff_hot
let p1db_core[4] = 1.32
let p1db_temp[4] = 105
let p1db_input[4] = -4.051

* look up this corner
let p1db_found = 0
let p1db_dbm = 0
let p1db_now = $temp
let p1db_k = 0
while p1db_k < 5
  if abs(core - p1db_core[p1db_k]) < 1e-3
    if abs(p1db_now - p1db_temp[p1db_k]) < 0.5
      let p1db_dbm = p1db_input[p1db_k]
      let p1db_found = 1
    end
  end
  let p1db_k = p1db_k + 1
end
