from .measure import (MeasurementError, corners, gain_db_at, integrated_noise, loop_crossings,
                      phase_margin, recovery_time, tian_loop_gain, tone_gains, worst)
from .rawfile import Plot, RawFileError, find_plot, read_raw, select_plots
from .spicelog import SimulationError, check_log, open_run
