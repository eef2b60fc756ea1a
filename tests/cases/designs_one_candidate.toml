# one candidate of designs/channel.toml at one idle minimum, for tests that run finch size

limits = "signoff/channel.limits.toml"

[devices]
pfet = "pfet_01v8_lvt"
nfet = "nfet_01v8_lvt"
pfet_finger_um = 5.6
nfet_finger_um = 2.0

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

# supply current lines of the plan that later steps must meet, uA at ratio 1 and ratio 10
[budget]
slices = [5.6, 5.6]
regulating_amplifiers = [0.5, 0.5]
bias = [1.4, 1.4]
logic = [0.3, 0.4]
limit_ua = 15
tt_target_ua = 12
fault_minimum_ua = 18
