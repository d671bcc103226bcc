* Skova-Shaper clock receiver and gate
* ------------------------------------------------------------------------------
* clock_rx.sp  Gated clock edges with clk_en high, low and high again
* ------------------------------------------------------------------------------
* clk_ref comes from a 50 Ohm source with 100 ps edges over a 50 fF pin and
* wire estimate. clk_en comes from a kit buffer, as the enable register would
* drive it, and changes 0.5 ns after a rising edge. gclk drives two root
* buffers of the logic's clock tree.

.include $ROOT/cells/clock_rx.sp

Vdvdd   dvdd    0       {vdd}
.csparam vdd_level = {vdd}

* reference clock, 125 MHz
Vclk    clk_src 0       pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
Rclk    clk_src clk_ref 50
Cclk    clk_ref 0       50f

* enable: low from 90.5 ns to 186.5 ns
Ven     en_src  0       pwl(0 {vdd} 90.4n {vdd} 90.5n 0 186.4n 0 186.5n {vdd})
Xen     clk_en  en_src  dvdd 0  sg13g2_buf_1

Xdut    clk_ref clk_en  gclk dvdd 0  clock_rx

* clock tree root
Xroot0  tree0   gclk    dvdd 0  sg13g2_buf_4
Xroot1  tree1   gclk    dvdd 0  sg13g2_buf_4
Ctree0  tree0   0       30f
Ctree1  tree1   0       30f

.control
set num_threads=1
tran 20p 288n

* receiver and gate delay, third edge
let threshold = vdd_level / 2
meas tran gclk_delay trig v(clk_ref) val=$&threshold rise=3 targ v(gclk) val=$&threshold rise=3
let gclk_delay_ps = gclk_delay * 1e12
echo "gclk_delay_ps = $&gclk_delay_ps"

* rising crossings of gclk at half supply, before, while and after gating
let above = v(gclk) gt threshold
let enabled = 0
let gated = 0
let reopened = 0
let index = 1
let points = length(above)
while index lt points
    if above[index] gt above[index - 1]
        if time[index] lt 94n
            let enabled = enabled + 1
        else
            if time[index] lt 190n
                let gated = gated + 1
            else
                let reopened = reopened + 1
            end
        end
    end
    let index = index + 1
end
echo "gclk_edges_enabled = $&enabled"
echo "gclk_edges_gated = $&gated"
echo "gclk_edges_reopened = $&reopened"
.endc

.end
