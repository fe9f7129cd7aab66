* host and board around the chip, shared by the whole-circuit benches

* supplies, the chip's through bond wires
Vpa supplypa 0 {vdd}
Vdrv supplydrv 0 {vdd}
Vhost hostvdd 0 {vdd}
XSUP vddpa vdd vss supplypa supplydrv supply_package

* host carrier, 990 MHz with 50 ps edges through kit inverters
Vckp ckp_host 0 PULSE(0 {vdd} 0 50p 50p 455.05p 1.010101n)
Vckn ckn_host 0 PULSE({vdd} 0 0 50p 50p 455.05p 1.010101n)
XHOSTP ckn_host ckp hostvdd host_driver
XHOSTN ckp_host ckn hostvdd host_driver

* host reference, 0.6 V unless the run sets vref
.param vref=0.6
Vref vref_host 0 {vref}
Rref vref_host vref 1k
Cref vref 0 1p

* pin loads
XLdone done 0 0 hostvdd hostvdd done_load sky130_fd_sc_hd__inv_1
XLcode0 code0 0 0 hostvdd hostvdd code0_load sky130_fd_sc_hd__inv_1
XLcode1 code1 0 0 hostvdd hostvdd code1_load sky130_fd_sc_hd__inv_1
XLcode2 code2 0 0 hostvdd hostvdd code2_load sky130_fd_sc_hd__inv_1
XLcode3 code3 0 0 hostvdd hostvdd code3_load sky130_fd_sc_hd__inv_1
XLlow low 0 0 hostvdd hostvdd low_load sky130_fd_sc_hd__inv_1

* pads to coil
XPKG outp outn boardp boardn rf_package
XNET boardp boardn network
