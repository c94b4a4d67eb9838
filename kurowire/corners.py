import re
from dataclasses import dataclass

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MODEL_TEMP_RANGE = (-40.0, 125.0)

_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n\d{2}|\d{3})C_(\d)v(\d{2})$")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float

    @property
    def name(self):
        degrees = round(self.temp)
        temp = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
        volts = round(self.vdd * 100)
        return f"{self.process}_{temp}C_{volts // 100}v{volts % 100:02d}"

    @property
    def extrapolated(self):
        return is_extrapolated(self.temp)


def is_extrapolated(temp):
    low, high = MODEL_TEMP_RANGE
    return not (low <= float(temp) <= high)


def parse(name):
    match = _NAME.match(name.strip())
    if not match:
        raise CornerError(f"corner name {name!r} is not of the form tt_025C_1v80 or tt_n40C_0v60")
    process, degrees, volts, hundredths = match.groups()
    temp = -float(degrees[1:]) if degrees.startswith("n") else float(degrees)
    return Corner(process, int(volts) + int(hundredths) / 100.0, temp)


# CORNER TABLE
LADDER_VDD = (0.40, 0.50, 0.60, 0.80, 1.20, 1.80)
LADDER_TEMP = (-40.0, 25.0, 125.0)

LADDER = tuple(Corner("tt", vdd, temp) for temp in LADDER_TEMP for vdd in LADDER_VDD)
SHIPPED = (
    Corner("tt", 1.80, 25.0),
    Corner("tt", 1.80, 100.0),
    Corner("ss", 1.60, 100.0),
    Corner("ff", 1.95, -40.0),
)
EXTRAPOLATED = (Corner("tt", 1.80, 150.0),)
BOOST_WINDOW = tuple(Corner("tt", vdd, temp) for temp in (0.0, 25.0, 40.0) for vdd in (0.38, 0.40, 0.42))

SAMPLE = (Corner("tt", 1.80, 25.0), Corner("tt", 0.60, 25.0))
SAMPLE_PLAIN = (Corner("tt", 1.80, 25.0),)


def variant_corners(variant):
    if variant == "rc":
        ordered = []
        for corner in LADDER + SHIPPED + EXTRAPOLATED:
            if corner not in ordered:
                ordered.append(corner)
        return tuple(ordered)
    if variant == "plain":
        return SHIPPED
    if variant == "boost":
        return BOOST_WINDOW
    raise CornerError(f"unknown variant {variant!r}; expected rc, plain or boost")
