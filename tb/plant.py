"""ctypes binding of the nitideye plant library (model/plant_c.h)."""

import ctypes
import os
from pathlib import Path

DEFAULT_LIBRARY = Path(__file__).resolve().parent.parent / "build" / "lib" / "libnitideye_plant.so"


class PlantError(RuntimeError):
    pass


def _load(path):
    library = ctypes.CDLL(str(path))
    plant_pointer = ctypes.c_void_p
    unsigned_pointer = ctypes.POINTER(ctypes.c_uint)
    double_pointer = ctypes.POINTER(ctypes.c_double)
    signatures = {
        "nitideye_plant_error": (ctypes.c_char_p, []),
        "nitideye_plant_open": (plant_pointer, [ctypes.c_char_p, ctypes.c_double, ctypes.c_uint]),
        "nitideye_plant_set": (ctypes.c_int, [plant_pointer, ctypes.c_char_p, ctypes.c_double]),
        "nitideye_plant_word": (ctypes.c_int, [plant_pointer, ctypes.c_int, ctypes.c_int, ctypes.c_int,
                                               unsigned_pointer, unsigned_pointer, double_pointer]),
        "nitideye_plant_signal_detect": (ctypes.c_int, [plant_pointer]),
        "nitideye_plant_phase_ui": (ctypes.c_double, [plant_pointer]),
        "nitideye_plant_time_ps": (ctypes.c_double, [plant_pointer]),
        "nitideye_plant_frequency_hz": (ctypes.c_double, [plant_pointer, ctypes.c_int, ctypes.c_int]),
        "nitideye_plant_word_launch_ps": (ctypes.c_double, [plant_pointer]),
        "nitideye_plant_close": (None, [plant_pointer]),
    }
    for name, (result, arguments) in signatures.items():
        function = getattr(library, name)
        function.restype = result
        function.argtypes = arguments
    return library


class Plant:
    """One plant instance. The library path comes from NITIDEYE_PLANT_LIBRARY when it is set."""

    def __init__(self, parameter_path, data_ppm=0.0, seed=0, library=None):
        library = library or os.environ.get("NITIDEYE_PLANT_LIBRARY") or DEFAULT_LIBRARY
        if not Path(library).is_file():
            raise PlantError(f"plant library {library} does not exist (make plant-lib)")
        if not Path(parameter_path).is_file():
            raise PlantError(f"plant parameter file {parameter_path} does not exist")
        self._library = _load(library)
        self._handle = self._library.nitideye_plant_open(str(parameter_path).encode(), float(data_ppm), int(seed))
        if not self._handle:
            raise PlantError(self._message())
        self._dout = ctypes.c_uint()
        self._eout = ctypes.c_uint()
        self._period = ctypes.c_double()

    def _message(self):
        text = self._library.nitideye_plant_error()
        return text.decode(errors="replace") if text else "plant call failed with no message"

    def set(self, option, value):
        if self._library.nitideye_plant_set(self._handle, option.encode(), float(value)) != 0:
            raise PlantError(f"option {option} = {value}: {self._message()}")

    def word(self, band, fine, cdr_en):
        """One clk_div4 period: (dout, eout, period_ps), or None while the ring is stopped, when
        period_ps() gives the wait before the next call."""
        status = self._library.nitideye_plant_word(self._handle, int(band), int(fine), int(cdr_en),
                                                   ctypes.byref(self._dout), ctypes.byref(self._eout),
                                                   ctypes.byref(self._period))
        if status < 0:
            raise PlantError(f"word at band {band} fine {fine}: {self._message()}")
        if status == 1:
            return None
        return self._dout.value, self._eout.value, self._period.value

    def period_ps(self):
        """Period of the last word call, or the wait after a call that gave no word."""
        return self._period.value

    def signal_detect(self):
        value = self._library.nitideye_plant_signal_detect(self._handle)
        if value < 0:
            raise PlantError(f"signal detect: {self._message()}")
        return value

    def phase_ui(self):
        return self._library.nitideye_plant_phase_ui(self._handle)

    def time_ps(self):
        return self._library.nitideye_plant_time_ps(self._handle)

    def frequency_hz(self, band, fine):
        value = self._library.nitideye_plant_frequency_hz(self._handle, int(band), int(fine))
        if value < 0:
            raise PlantError(f"frequency at band {band} fine {fine}: {self._message()}")
        return value

    def word_launch_ps(self):
        return self._library.nitideye_plant_word_launch_ps(self._handle)

    def close(self):
        if self._handle:
            self._library.nitideye_plant_close(self._handle)
            self._handle = None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
