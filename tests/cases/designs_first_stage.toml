# the chosen output candidate and slice of designs/channel.toml, for tests of the first stage and bias block

limits = "signoff/channel.limits.toml"

[devices]
pfet = "pfet_01v8_lvt"
nfet = "nfet_01v8_lvt"
pfet_finger_um = 5.6
nfet_finger_um = 2.0
native = "nfet_03v3_nvt"
native_finger_um = 5.0

[output]
units = 10
# corners where the drive from the gate floor and the idle gate voltage are checked
drive_corner = "ss_cold_low"
idle_corner = "ff_hot_high"
# first-cut sizes of cells/replica_core.spice, compared in the report
first_cut = { mp_fingers_per_unit = 2, mp_length_um = 2.0, mn_fingers_per_unit = 2, mn_length_um = 2.0 }
drive_ua = 100
# across MP and MN at the window edges at ss_cold_low
mp_vsd_drive_v = 0.15
mn_vds_drive_v = 0.10
# VSG of MP and VGS of MN at their least current at ff_hot_high
idle_vgs_min_v = 0.2
# across MP and MN for the copy error per millivolt of regulation offset
offset_vds_v = 0.25
offset_current_na = 100
mp_lengths_um = [2.0]
mp_fingers_per_unit = [2]
mn_lengths_um = [2.0]
mn_fingers_per_unit = [3]
quiescent_step_ua = 0.05

[control]
slices = 8
pair_current_ua = 0.2
length_um = 1.0
mcp_fingers_per_slice = 1
mcn_fingers_per_slice = 1
stack_fingers = 1
# drain-source voltage of the control pair devices in the loop solution
vds_v = 0.5
# least current of the idle output device as a fraction of the quiescent current, (P, N), in the order tried
idle_minimum = [[0.8, 0.2]]
fault_width_factor = 10

# one first-stage slice; every device count is per slice
[slice]
tail_ua = 0.3
# currents into the reference diodes of the tail and folding sources, the tail switch gate diodes and the
# cascode gate diodes; the NMOS cascode diode runs denser, because its gate must clear the mirror's VDSAT by
# 80 mV at ss_cold_low
reference_na = 100
switch_bias_na = 100
pcascode_bias_na = 100
ncascode_bias_na = 300
native_lengths_um = [0.5]
native_fingers = [2]
upper_lengths_um = [0.5]
upper_fingers = [2]
# the tail switch gate is two stacked diodes of one nfet finger at this length
switch_bias_lengths_um = [1.0]
# least VDS above VDSAT of an active device, greatest gm ratio over the window, cut native pair leakage
# into a folding node as a share of the branch current, and WE points of the gm sweep
margin_v = 0.05
gm_ratio = 1.5
leakage_share = 0.01
window_points = 21
tail = { length_um = 4.0, fingers = 3 }
tail_reference = { length_um = 4.0, fingers = 1 }
fold = { length_um = 4.0, fingers = 7 }
fold_reference = { length_um = 4.0, fingers = 2 }
pcascode = { length_um = 2.0, fingers = 4 }
ncascode = { length_um = 1.0, fingers = 16 }
mirror = { length_um = 4.0, fingers = 2 }
series = { length_um = 1.0, fingers = 1 }
pcascode_bias = { length_um = 8.0, fingers = 1 }
ncascode_bias = { length_um = 4.0, fingers = 1 }

# IBIAS and the bias block's two mirror masters
[bias]
ibias_na = 100
n_length_um = 4.0
p_length_um = 8.0
# greatest master finger count, and the greatest error at tt of a diode stack current, of any other branch and
# of a shift-device gate line
master_fingers_max = 24
stack_error = 0.02
branch_error = 0.05
shift_error = 0.2
# gate lines of the shift devices, one finger per diode: SP is VDD less a pfet diode and an nfet diode, so that
# it falls with the pfet threshold from a level that moves little over the corners; SN is two stacked nfet diodes
shift_na = [100, 100]
shift_p_chain_um = [1.0, 4.0]
shift_n_chain_um = [4.0, 4.0]

# supply current lines of the plan that later steps must meet, uA at ratio 1 and ratio 10
[budget]
slices = [5.6, 5.6]
regulating_amplifiers = [0.5, 0.5]
bias = [1.4, 1.4]
logic = [0.3, 0.4]
limit_ua = 15
tt_target_ua = 12
fault_minimum_ua = 18
