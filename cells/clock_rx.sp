* ------------------------------------------------------------------------------
* clock_rx.sp  clk_ref receiver and clock gate, kit cells
* ------------------------------------------------------------------------------
* Kit standard cells on transistors, from the kit's stdcell SPICE. Only the
* receiver's input switches while clk_en is low, because the gate's latch
* holds gclk low and the receiver's output then drives nothing else.

.subckt clock_rx clk_ref clk_en gclk dvdd dvss
Xrx     clk_rx  clk_ref  dvdd dvss  sg13g2_buf_1
Xgate   gclk    clk_rx   clk_en  dvdd dvss  sg13g2_lgcp_1
.ends clock_rx
