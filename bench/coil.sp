* coil: Q and DC resistance of the choke and the series coil
* ============================================================================
* coil.sp                    Q and DC resistance of both coils
* ============================================================================

* Choke and series coil, each driven by a 1 A test current to ground
Ich 0 ach dc 1m ac 1
Xch ach 0 dievra_coil l=6n
Ils 0 als dc 1m ac 1
Xls als 0 dievra_coil l=5n

.control
set num_threads=1
op
let rdc_ch = v(ach)/1m
let rdc_ls = v(als)/1m
echo "rdc_choke_ohm = $&rdc_ch"
echo "rdc_series_ohm = $&rdc_ls"

ac lin 3 2.40G 2.48G
let q_ch = imag(v(ach))/real(v(ach))
let q_ls = imag(v(als))/real(v(als))
let l_ch = 1e9*imag(v(ach))/(2*pi*frequency)
let x = q_ch[0]
echo "q_choke_240 = $&x"
let x = q_ch[1]
echo "q_choke_244 = $&x"
let x = q_ch[2]
echo "q_choke_248 = $&x"
let x = q_ls[0]
echo "q_series_240 = $&x"
let x = q_ls[1]
echo "q_series_244 = $&x"
let x = q_ls[2]
echo "q_series_248 = $&x"
let x = l_ch[1]
echo "l_choke_nh = $&x"
.endc
.end
