* pfet_01v8 at four lengths and two drain voltages on one gate sweep
* Fingers are 5 um wide, close to the VCO pairs, because the kit bins its models by width.
.param wf=5 dj=0.29

* Drain current is read at the source, whose junction has no bias, so the drain junction's
* leakage does not flatten gm/ID in weak inversion. Tight tolerances keep pA currents exact.
.options abstol=1e-16 reltol=1e-6 vntol=1e-9 gmin=1e-18

* Source and body sit at ground, so the gate and drains go negative and the sweep value is VSG.
vg 0 g 0

* drain bias
vd1 0 d1 0.9
vd2 0 d2 0.9
vd3 0 d3 0.9
vd4 0 d4 0.9
vd5 0 d5 0.3
vd6 0 d6 0.3
vd7 0 d7 0.3
vd8 0 d8 0.3

* source current sensors
vs_l015_vds09 s1 0 0
vs_l025_vds09 s2 0 0
vs_l050_vds09 s3 0 0
vs_l100_vds09 s4 0 0
vs_l015_vds03 s5 0 0
vs_l025_vds03 s6 0 0
vs_l050_vds03 s7 0 0
vs_l100_vds03 s8 0 0

* devices
x1 d1 g s1 0 sky130_fd_pr__pfet_01v8 w={wf} l=0.15 ad={wf*dj} as={wf*dj} pd={2*(wf+dj)} ps={2*(wf+dj)}
x2 d2 g s2 0 sky130_fd_pr__pfet_01v8 w={wf} l=0.25 ad={wf*dj} as={wf*dj} pd={2*(wf+dj)} ps={2*(wf+dj)}
x3 d3 g s3 0 sky130_fd_pr__pfet_01v8 w={wf} l=0.5 ad={wf*dj} as={wf*dj} pd={2*(wf+dj)} ps={2*(wf+dj)}
x4 d4 g s4 0 sky130_fd_pr__pfet_01v8 w={wf} l=1 ad={wf*dj} as={wf*dj} pd={2*(wf+dj)} ps={2*(wf+dj)}
x5 d5 g s5 0 sky130_fd_pr__pfet_01v8 w={wf} l=0.15 ad={wf*dj} as={wf*dj} pd={2*(wf+dj)} ps={2*(wf+dj)}
x6 d6 g s6 0 sky130_fd_pr__pfet_01v8 w={wf} l=0.25 ad={wf*dj} as={wf*dj} pd={2*(wf+dj)} ps={2*(wf+dj)}
x7 d7 g s7 0 sky130_fd_pr__pfet_01v8 w={wf} l=0.5 ad={wf*dj} as={wf*dj} pd={2*(wf+dj)} ps={2*(wf+dj)}
x8 d8 g s8 0 sky130_fd_pr__pfet_01v8 w={wf} l=1 ad={wf*dj} as={wf*dj} pd={2*(wf+dj)} ps={2*(wf+dj)}
