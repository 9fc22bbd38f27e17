import os
import sys
from pathlib import Path

from .errors import MeasureError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set; a post script runs after its deck")
    path = Path(folder)
    if not path.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return path


def run_post(measure, name):
    try:
        figures = measure(run_folder())
    except (MeasureError, KeyError) as error:
        sys.exit(f"{name}: {error}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
