"""Design constants shared by the benches."""

F_TARGET = 2.4e9
F_REF = 40e6
T_REF = 1.0 / F_REF

# One fixed maximum time step in every run that measures or uses the tank frequency, so the
# trapezoidal frequency error, (w h)^2 / 12, is the same in the search, the loop and the tables
STEP_PS = 15.0

# Preset window ends as fractions of VDD, set by the preset DAC's window resistors
WINDOW_LOW = 0.15
WINDOW_HIGH = 0.59

# Release guard threshold on the slave's differential held voltage, as a fraction of VDD
GUARD_THRESHOLD_FRACTION = 2.0 / 23.0
