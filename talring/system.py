from dataclasses import dataclass


class ModelError(RuntimeError):
    pass


@dataclass
class ColdStart:
    band: int
    trim: int
    trim_b: int
    inj_us: float


def cold_start(params_path, ratio, folder):
    raise ModelError("the real-number model (model/talring_system.sv) is not in this tree")
