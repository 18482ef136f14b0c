control block: read, write, idle and a read with a 2 us clock-high phase

.param period=12.5n high=6.25n edge=50p setup=0.2n hold=0.5n long=2u
.param rise0=1n fall0={rise0+high}
.param rise1={rise0+period} fall1={rise1+high}
.param rise2={rise1+period} fall2={rise2+high}
.param rise3={rise2+period} fall3={rise3+long}
.param stop={fall3+period}

* A 10 Gohm shunt on every node lets the operating point converge at ss_1p08V_m40C, where the nodes
* between the timer's long devices and their switches are held only by leakage.
.option rshunt=1e10

vdd vdd 0 {vdd}
vdrive drive 0 {vdd}

* sources
vclk clk_source 0 pwl(0 0 {rise0} 0 {rise0+edge} {vdd} {fall0} {vdd} {fall0+edge} 0
+ {rise1} 0 {rise1+edge} {vdd} {fall1} {vdd} {fall1+edge} 0
+ {rise2} 0 {rise2+edge} {vdd} {fall2} {vdd} {fall2+edge} 0
+ {rise3} 0 {rise3+edge} {vdd} {fall3} {vdd} {fall3+edge} 0)
ven en_source 0 pwl(0 {vdd} {rise2-setup-edge} {vdd} {rise2-setup} 0 {fall2+hold} 0 {fall2+hold+edge} {vdd})
vwe we_source 0 pwl(0 0 {fall0+hold} 0 {fall0+hold+edge} {vdd} {fall1+hold} {vdd} {fall1+hold+edge} 0)

* input drivers
xdrive_clk clk clk_source drive 0 sg13g2_buf_2
xdrive_en en en_source drive 0 sg13g2_buf_2
xdrive_we we we_source drive 0 sg13g2_buf_2

xcontrol clk en we sae saeb pre_n wlen wen col_en sense_go vdd 0 control

* sense timer
* The real timer ends sae and saeb about a nanosecond into the high phase, so the read stop and the
* column release latches in control must hold wlen and col_en low for the rest of it.
xdrive_robust robust 0 drive 0 sg13g2_buf_2
xtimer sense_go robust sae saeb vdd 0 sense_timer

* loads
xload_pre pre_n 0 cparasitic c=16f $ fifteen precharge gates of 0.22 to 0.4 um, 8 fF of wire
xload_wlen wlen 0 cparasitic c=25f $ sixteen wordline driver inputs at 1.2 fF, 6 fF of wire
xload_col col_en 0 cparasitic c=14f $ four select gates, 4 fF of wire
xload_wen wen 0 cparasitic c=10f $ two write driver enables, 3 fF of wire
xload_go sense_go 0 cparasitic c=3f $ wire, the timer adds its own input

.tran 5p {stop} 0 100p

.control
save vdd clk sae saeb pre_n wlen wen col_en sense_go vdd#branch
run
let half = v(vdd)[0]/2
let low = v(vdd)[0]/10

* clock edges at the control pin
meas tran clk_up0 when v(clk)=$&half rise=1
meas tran clk_up1 when v(clk)=$&half rise=2
meas tran clk_down1 when v(clk)=$&half fall=2
meas tran clk_up3 when v(clk)=$&half rise=4

* start of access, read cycle
meas tran wlen_up when v(wlen)=$&half rise=1
meas tran pre_up when v(pre_n)=$&half rise=1
let start_ps = (wlen_up - clk_up0)*1e12
let pre_n_before_wlen_ps = (wlen_up - pre_up)*1e12
echo "start_ps = $&start_ps"
echo "pre_n_before_wlen_ps = $&pre_n_before_wlen_ps"

* end of access, write cycle
meas tran wen_down when v(wen)=$&half fall=1
meas tran col_down when v(col_en)=$&half fall=2
meas tran wlen_down when v(wlen)=$&half fall=2
meas tran pre_down when v(pre_n)=$&half fall=2
let wen_fall_ps = (wen_down - clk_down1)*1e12
let col_en_fall_ps = (col_down - clk_down1)*1e12
let wlen_fall_ps = (wlen_down - clk_down1)*1e12
let pre_n_fall_ps = (pre_down - clk_down1)*1e12
echo "wen_fall_ps = $&wen_fall_ps"
echo "col_en_fall_ps = $&col_en_fall_ps"
echo "wlen_fall_ps = $&wlen_fall_ps"
echo "pre_n_fall_ps = $&pre_n_fall_ps"
let end_order_ok = (wen_fall_ps lt wlen_fall_ps) & (col_en_fall_ps lt wlen_fall_ps) & (pre_n_fall_ps - wlen_fall_ps ge 350)
echo "end_order_ok = $&end_order_ok"

* column release at saeb in the first read
meas tran saeb_down0 when v(saeb)=$&half fall=1
meas tran col_down0 when v(col_en)=$&half fall=1
let col_release_ps = (col_down0 - saeb_down0)*1e12
echo "col_release_ps = $&col_release_ps"

* wordline reopen after sae, and column reopen after saeb, in both reads
meas tran sae_up0 when v(sae)=$&half rise=1
meas tran sae_up1 when v(sae)=$&half rise=2
meas tran saeb_down1 when v(saeb)=$&half fall=2
let wave = v(wlen)
let column = v(col_en)
let stamp = time
let count = length(stamp)
let wlen_reopen = 0
let col_en_reopen = 0
let i = 1
while i lt count
  if wave[i] gt half
    if wave[i-1] le half
      if stamp[i] gt sae_up0
        if stamp[i] lt clk_up1
          let wlen_reopen = wlen_reopen + 1
        end
      end
      if stamp[i] gt sae_up1
        let wlen_reopen = wlen_reopen + 1
      end
    end
  end
  if column[i] gt half
    if column[i-1] le half
      if stamp[i] gt saeb_down0
        if stamp[i] lt clk_up1
          let col_en_reopen = col_en_reopen + 1
        end
      end
      if stamp[i] gt saeb_down1
        let col_en_reopen = col_en_reopen + 1
      end
    end
  end
  let i = i + 1
end
echo "wlen_reopen = $&wlen_reopen"
echo "col_en_reopen = $&col_en_reopen"

* idle cycle, from the write's precharge to the next access
let idle_from = clk_down1 + 3n
meas tran idle_pre max v(pre_n) from=$&idle_from to=$&clk_up3
meas tran idle_wlen max v(wlen) from=$&idle_from to=$&clk_up3
meas tran idle_col max v(col_en) from=$&idle_from to=$&clk_up3
meas tran idle_wen max v(wen) from=$&idle_from to=$&clk_up3
meas tran idle_go max v(sense_go) from=$&idle_from to=$&clk_up3
let idle_ok = (idle_pre lt low) & (idle_wlen lt low) & (idle_col lt low) & (idle_wen lt low) & (idle_go lt low)
echo "idle_ok = $&idle_ok"

* read energy from the control supply
let cycle_from = clk_up0 - 0.5n
let cycle_to = clk_up1 - 0.5n
meas tran charge integ vdd#branch from=$&cycle_from to=$&cycle_to
let energy_fj = -charge*v(vdd)[0]*1e15
echo "energy_fj = $&energy_fj"
.endc

.end
