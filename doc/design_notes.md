# Design notes

Each entry is a design failure met while building the converter, with its cause and the fix. Figures come from `signoff sim` runs of the named bench at the named corner.

## Track-and-hold

- **Bootstrap bottom plate pulled to -0.3 V at track start.** The switch gate drew its charge from the bootstrap capacitor after the bottom plate had been released, and the deliberately weak input device could not hold the plate. That put 2.1 V across the pass-enable device and the cascode's body. The bottom plate's reset device now has its own inverter with a weak pull-down, so it releases after the gate is up, and the cascode sits in its own pocket with its body on its source.
- **Logic overshoot past the rails at ff_hot.** A delay chain of three inverters and a NAND for that release swung 0.2 V to 0.25 V past the rails, because small stages drove each other's gates and the NAND's middle node floated to -0.4 V. One inverter with a strong pull-up and a weak pull-down replaced the chain.
- **Offset-trim drive overshoot.** The gate that drives the held-error trim capacitor reached 1.97 V to 2.0 V on the PHI_T and PHI_B edges. The gate was reordered, its NMOS made smaller and its PHI_B inverter stronger, which gives 1.95 V at ff_hot.
- **Gate-to-H stress at track resume.** When track resumes after a low sample with a high input, the boosted gate could rise far above the still-held H. The input device of the bootstrap is kept weak (W=2), so the bootstrap bottom plate, and with it the gate, rises no faster than H. The switch then stays within 1.65 V between any two terminals (th bench, ff_hot).
- **Track bandwidth 1.32 GHz at ss_hot** with a 30 um switch. The switch is now 48 um in four fingers with H on the inner drains, and the bootstrap capacitor is larger.
- **SFDR at ss_cold is set by the preamp gate load.** With linear capacitors in place of the preamp input devices the held samples reach 64 dB at ss_cold, against 51 dB with the devices. The offset trim on H trades directly against SFDR for this reason.
- **Held gain error of about -2 %.** H falls short of VIN by 4.8 mV at 0.4 V and by 21.6 mV at 1.2 V (th bench, tt). Half of the slope comes from the switch overlap, whose gate falls from VIN plus Vt to VSSA after the switch has opened, and half from the H-side junction as the pocket body drops from VIN to VSSA. Every node that moves at the start of hold moves by minus VIN, so no passive capacitor on H can cancel the slope. Dummy switches of either type and a capacitor driven from PHI_B were tried and cost 8 dB to 12 dB of SFDR. See the converter section for where the error is taken up.

## Clock generator

- **Phases 2.5 times too slow in the first cut** (PHI_B fell at 0.245 ns). The fanout-of-seven CLK buffers were overloaded. CLK now drives the first gate of each phase directly, including the PHI_B NAND, and PHI_B falls at 0.08 ns (clkgen bench, tt).
- **PHI_B rose late** (0.57 ns). The low-threshold sense inverter and the NAND pull-up were too weak, and enlarging them brought the edge to 0.43 ns.
- **Power 1.23 mW at tt against the planned 0.8 mW.** The phase loads alone cost C V^2 f = 1.33 pF x 1.8^2 x 200 MHz = 0.86 mW, so the plan's figure cannot be met with those loads. Shrinking the output drivers to two thirds took the total from 1.30 mW to 1.23 mW.

## Bias

- **VBP start-up device stayed on at ss_cold** (+0.32 V gate-source). The weak pull-down (W=0.42 L=8 at full gate drive) was nearly as strong as the single sense unit. A longer pull device and a two-unit sense device fixed it, and the kick device is now reverse biased by 0.38 V or more at every corner (startup bench).
- **Operating point NaN at ss_hot and ss_cold.** nfet_01v8 and pfet_01v8 at W=0.42 L=20 fall in a model bin whose channel-length modulation parameter goes negative, a fatal BSIM4 parameter check that never showed at tt. L=15 is used instead.
