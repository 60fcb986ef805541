"""Calibration of the integrator model on one mismatch sample: fit on that sample's blocks, search with noise."""

import os
import sys
from pathlib import Path

from . import model, model_fit
from .measure import MeasurementError


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        # The decision noise takes the sample's own seed, so every sample draws its own sequence.
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        parameters, _, logs = model_fit.fit(folder, header, netlist, vdd, model.PERIOD, with_noise=True,
                                            levels_mv=model_fit.SAMPLE_LEVELS_MV)
        noise, readout, ota = model_fit.decision_noise(logs["noise"], parameters, temperature)
        parameters["noise"] = noise
        parameters["seed"] = seed
        code, failed, calibrated, precal = model.calibrate(folder, "calibration", parameters)
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"model_cal failed: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"seed = {seed}")
    print(f"offset_main_mv = {parameters['offset_main'] * 1000:.6g}")
    print(f"offset_replica_mv = {parameters['offset_replica'] * 1000:.6g}")
    print(f"noise_uv = {noise * 1e6:.6g}")
    print(f"readout_noise_uv = {readout * 1e6:.6g}")
    print(f"ktc_noise_uv = {ota * 1e6:.6g}")
    print(f"code = {code}")
    print(f"cal_fail = {int(failed)}")
    print(f"precal_error_pct = {precal.worst * 100:.6g}")
    print(f"gain_error_signed_pct = {calibrated.signed * 100:.6g}")
    print(f"gain_error_pct = {calibrated.worst * 100:.6g}")


if __name__ == "__main__":
    main()
