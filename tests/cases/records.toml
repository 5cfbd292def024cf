# Cell currents of the model's records

seed = 1

[chronoamperometry]
first_current = 0.95e-6   # A, at the first sample after the potential step
duration = 60             # s

[cyclic_voltammetry]
span = 0.3                # V either side of E0, anodic sweep first
rate = 0.05               # V/s
electrons = 1
diffusivity = 1e-9        # m^2/s
peak = 4e-6               # A, Randles-Sevcik, sets area times concentration
temperature = 298.15      # K
