fukuro-rx model bench: IF two-tone runs

.include cells.sp
* running mixer's IF admittance, g_mix and c_mix, from the chain transient
.include admittance.sp

* Tones at the IF images of fLO+5 and fLO+8 MHz, product at 2 MHz
.param f_a=5e6 f_b=8e6 level=1
* difference current into the TIA, and differential voltage into the lone VGA, at level 1
.param i_tone=5u v_tone=10m
.csparam f_a={f_a}
.csparam f_b={f_b}
.csparam i_tone={i_tone}
.csparam v_tone={v_tone}

vdd vdd 0 {vdd}
vg1 gain1 0 {vdd}
vg0 gain0 0 {vdd}

* TIA and VGA fed by the mixer's Norton current
* The VGA is set to its least gain here, so that it stays linear and loads the TIA alike at every level.
xtia in_p in_n tia_p tia_n vcm ib_tia vdd 0 tia
xvga tia_p tia_n vga_p vga_n 0 0 vcm ib_vga vdd 0 vga
xenv vga_p vga_n env thr ib_env vdd 0 envelope
xcmp env thr data ib_cmp vdd 0 comparator
xbias vdd ib_tia ib_vga ib_env ib_cmp vcm vdd 0 bias
cw_tiap tia_p 0 40f
cw_tian tia_n 0 40f
cw_vgap vga_p 0 40f
cw_vgan vga_n 0 40f
gmix in_p in_n in_p in_n {g_mix}
cmix in_p in_n {c_mix}
itone_a in_n in_p dc 0 sin(0 {level*i_tone} {f_a})
itone_b in_n in_p dc 0 sin(0 {level*i_tone} {f_b})

* VGA alone, fed by two voltage tones through 100 ohm a side
xvga_alone lone_in_p lone_in_n lone_p lone_n gain1 gain0 vcm_lone ib_vga_lone vdd 0 vga
xenv_alone lone_p lone_n env_lone thr_lone ib_env_lone vdd 0 envelope
xcmp_alone env_lone thr_lone data_lone ib_cmp_lone vdd 0 comparator
xbias_alone vdd vdd ib_vga_lone ib_env_lone ib_cmp_lone vcm_lone vdd 0 bias
cw_lonep lone_p 0 40f
cw_lonen lone_n 0 40f
vbase base 0 {0.37*vdd}
vtone_ap ap base dc 0 sin(0 {level*v_tone/2} {f_a})
vtone_bp bp ap dc 0 sin(0 {level*v_tone/2} {f_b})
vtone_an an base dc 0 sin(0 {-level*v_tone/2} {f_a})
vtone_bn bn an dc 0 sin(0 {-level*v_tone/2} {f_b})
rtone_p bp lone_in_p 100
rtone_n bn lone_in_n 100

.control
* The products sit 60 to 80 dB under the tones, so the relative tolerance is tightened.
set wr_singlescale
set wr_vecnames
set numdgt=15
echo "f_a $&f_a" > two_tone.txt
echo "f_b $&f_b" >> two_tone.txt
echo "i_tone $&i_tone" >> two_tone.txt
echo "v_tone $&v_tone" >> two_tone.txt
echo "t_start 5e-6" >> two_tone.txt
echo "t_period 1e-6" >> two_tone.txt
foreach step 1 2 4
  alterparam level=$step
  reset
  option reltol=1e-6
  save v(tia_p) v(tia_n) v(lone_p) v(lone_n)
  tran 0.5n 6u 0 0.5n
  let tia = v(tia_p) - v(tia_n)
  let lone = v(lone_p) - v(lone_n)
  wrdata two_tone_$step tia lone
  echo "level_$step $step" >> two_tone.txt
end
.endc
.end
