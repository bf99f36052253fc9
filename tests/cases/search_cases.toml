# Search logic cases
#
# The core is analytic, not transistor data: Rneg(A) = ohm_per_code * code * 2 I1(x) / (x I0(x))
# with x = A / UT at the case's temperature, so a fixed code's amplitude scales with absolute
# temperature. Trip and release are the detector's levels. Times are in ticks of the bench's
# 500 kHz clock (128 us), so a wait of 18 ticks is about four relaxation times of a 60 ohm
# crystal and 54 ticks three times that for 20 ohm.

clock_hz = 500e3

[corner.tt]
temp = 27
ohm_per_code = 13.0
trip_mv = 87.8
release_mv = 82.5

[corner.slow]
temp = -40
ohm_per_code = 12.0
trip_mv = 88.2
release_mv = 82.0

[corner.fast]
temp = 105
ohm_per_code = 14.0
trip_mv = 86.5
release_mv = 81.5

# Corners, 60 and 20 ohm

[[case]]
name = "tt_60ohm"
corner = "tt"
rm = 60
wait_ticks = 18
ticks = 560
done = true
floor_mv = 70

[[case]]
name = "tt_20ohm"
corner = "tt"
rm = 20
wait_ticks = 54
ticks = 900
done = true
floor_mv = 70

[[case]]
name = "slow_60ohm"
corner = "slow"
rm = 60
wait_ticks = 18
ticks = 560
done = true
floor_mv = 70

[[case]]
name = "slow_20ohm"
corner = "slow"
rm = 20
wait_ticks = 54
ticks = 900
done = true
floor_mv = 70

[[case]]
name = "fast_60ohm"
corner = "fast"
rm = 60
wait_ticks = 18
ticks = 560
done = true
floor_mv = 70

[[case]]
name = "fast_20ohm"
corner = "fast"
rm = 20
wait_ticks = 54
ticks = 900
done = true
floor_mv = 70

# Code 10 settles at 84.1 mV, inside the band, and is restored after code 9 fails

[[case]]
name = "hysteresis_band"
corner = "tt"
ohm_per_code = 11.8
rm = 60
wait_ticks = 18
ticks = 560
done = true
result = 11
floor_mv = 70

# Enable falls during the trials and after done, then rises again

[[case]]
name = "disable_mid_search"
corner = "tt"
rm = 60
wait_ticks = 18
ticks = 720
enable = [[2, 1], [120, 0], [150, 1]]
done = true

[[case]]
name = "disable_mid_tracking"
corner = "tt"
rm = 60
wait_ticks = 18
ticks = 900
enable = [[2, 1], [520, 0], [540, 1]]
done = true

# The crystal is dead until after the time-out, then starts at code 31 and tracking lowers it

[[case]]
name = "timeout_then_tracking"
corner = "tt"
rm = 60
wait_ticks = 8
ticks = 67400
dead_until = 65700
done = true
floor_mv = 70

# amp_hi rises during blanking, as the enable step through C3 can make it

[[case]]
name = "blanking_glitch"
corner = "tt"
rm = 60
wait_ticks = 18
ticks = 560
glitch = [10, 40]
done = true
floor_mv = 70

# Searched hot, run cold, and the reverse

[[case]]
name = "hot_to_cold"
corner = "fast"
rm = 60
wait_ticks = 18
ticks = 1100
ramp = [[350, 105], [950, -40]]
done = true
floor_mv = 70

[[case]]
name = "cold_to_hot"
corner = "slow"
rm = 60
wait_ticks = 18
ticks = 1500
ramp = [[350, -40], [950, 105]]
done = true
floor_mv = 70
ceiling_mv = 150

# Wait pin at its ends: one tick, and 65,535 ticks for the first trial only

[[case]]
name = "shortest_wait"
corner = "tt"
rm = 60
wait_ticks = 1
ticks = 400
done = true

[[case]]
name = "longest_wait"
corner = "tt"
rm = 60
wait_ticks = 65535
ticks = 65640
trial_ticks = 65535
