"""The model's skew bound against the published integration errors with n = 8.

"A modulator realised in NMOS technology for a BPSK demodulator" (master's
thesis, 1988), section 6.2.1, table 6/2, gives a relative error of 0.035 at
10 ns and 0.14 at 20 ns for a 4 MHz carrier, and lower at 3 MHz.
"""

import sys

from radsync import model

PERIODS = 8


def figures():
    errors = {(fc, skew): model.skew_error(fc, PERIODS, skew)
              for fc in (3e6, 4e6) for skew in (10e-9, 20e-9)}
    ratio = max(errors[3e6, skew] / errors[4e6, skew] for skew in (10e-9, 20e-9))
    return {
        "err_4mhz_10ns": errors[4e6, 10e-9],
        "err_4mhz_20ns": errors[4e6, 20e-9],
        "err_3mhz_10ns": errors[3e6, 10e-9],
        "err_3mhz_20ns": errors[3e6, 20e-9],
        "ratio_3mhz_to_4mhz": ratio,
    }


def main():
    for name, value in figures().items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
