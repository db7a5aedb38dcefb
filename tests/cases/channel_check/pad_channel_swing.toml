# Synthetic channel design for the prediction check tests, two corners, with the s1 swing plan at tt.

[cell]
name = "pad_channel"
ports = ["in", "out", "trim2", "trim1", "trim0", "gtrim1", "gtrim0", "vdd", "vss"]

[[device]]
name = "M1"
type = "pfet_01v8"
w = 5.0
l = 0.5
nf = 4
nets = {d = "vg1", g = "vg1", s = "vdd", b = "vdd"}
group = "input"

[[device]]
name = "M2"
type = "nfet_01v8"
w = 5.0
l = 2.0
nf = 2
nets = {d = "fold", g = "fold", s = "vss", b = "vss"}
group = "fold"

[[device]]
name = "A1_MIN"
type = "pfet_01v8"
w = 2.0
l = 0.5
nf = 2
nets = {d = "a1", g = "a1", s = "vdd", b = "vdd"}
group = "a1"

[[device]]
name = "A2_MIN"
type = "pfet_01v8"
w = 2.0
l = 0.5
nf = 2
nets = {d = "a2", g = "a2", s = "vdd", b = "vdd"}
group = "a2"

[[device]]
name = "A3_MIN"
type = "pfet_01v8"
w = 2.0
l = 0.5
nf = 2
nets = {d = "a3", g = "a3", s = "vdd", b = "vdd"}
group = "a3"

[[device]]
name = "RB"
type = "res_high_po_1p41"
w = 1.41
l = 10.0
nf = 1
nets = {p = "vg1", n = "vss", b = "vss"}
group = "resistor"

[prediction.tt]
trim = 6
gtrim = 2
peaking_ns = 126.0
gain_mv_fc = 7.8
enc_e = 636.0
v0 = 0.86
v_a1 = 0.861
peaking_ns_by_code = [98.0, 103.0, 108.0, 114.0, 117.0, 121.0, 126.0, 131.0]
enc_e_by_code = [700.0, 680.0, 665.0, 650.0, 645.0, 640.0, 636.0, 632.0]
gain_mv_fc_by_code = [8.4, 8.1, 7.8, 7.5]

[prediction.tt.device.M1]
gm_s = 6.1e-3
id_a = 4.0e-4

[prediction.tt.device.M2]
gm_s = 2.0e-4
id_a = 1.5e-5

[prediction.tt.device.A1_MIN]
gm_s = 1.2e-4
id_a = 1.0e-5

[prediction.tt.device.A2_MIN]
gm_s = 1.1e-4
id_a = 9.0e-6

[prediction.tt.device.A3_MIN]
gm_s = 1.0e-4
id_a = 8.0e-6

[prediction.tt.swing.s1]
rest = 0.861
up_v = 0.40

[prediction.ss]
trim = 2
gtrim = 1
peaking_ns = 119.0
gain_mv_fc = 7.7
enc_e = 690.0
v0 = 0.84
v_a1 = 0.842
peaking_ns_by_code = [104.0, 110.0, 119.0, 124.0, 129.0, 134.0, 139.0, 144.0]
enc_e_by_code = [720.0, 705.0, 690.0, 680.0, 672.0, 666.0, 660.0, 655.0]
gain_mv_fc_by_code = [8.2, 7.7, 7.4, 7.1]

[prediction.ss.device.M1]
gm_s = 5.6e-3
id_a = 3.8e-4

[prediction.ss.device.M2]
gm_s = 1.9e-4
id_a = 1.4e-5

[prediction.ss.device.A1_MIN]
gm_s = 1.1e-4
id_a = 9.5e-6

[prediction.ss.device.A2_MIN]
gm_s = 1.0e-4
id_a = 8.5e-6

[prediction.ss.device.A3_MIN]
gm_s = 9.5e-5
id_a = 7.5e-6
