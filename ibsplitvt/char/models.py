"""Device models for characterisation"""

import hashlib
import re
from pathlib import Path

# The kit's combined library, and its continuous part, which holds every device that an
# extracted cell uses. Each section of the continuous file includes the same files as the
# section of the combined one, without the discrete block (RF devices, vpp capacitors, SONOS
# and SRAM), which takes most of the combined library's load time.
COMBINED = Path("libs.tech/combined/sky130.lib.spice")
CONTINUOUS = Path("libs.tech/combined/continuous/sky130.lib.spice")

SECTION = re.compile(r"^\.lib\s+(\S+)\s*$(.*?)^\.endl\b", re.M | re.S | re.I)
INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", re.M | re.I)


class ModelError(RuntimeError):
    """A model file, section or included file that is missing."""


def library(pdk_root, kit, whole=False):
    """The model file that characterisation reads, or the whole combined library."""
    path = Path(pdk_root) / kit / (COMBINED if whole else CONTINUOUS)
    if not path.is_file():
        raise ModelError(f"model file {path} is missing")
    return path


def files(path, process):
    """The model file and every file that its section of a process includes, in order."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"model file {path} is missing")
    sections = {name.lower(): body for name, body in SECTION.findall(path.read_text())}
    if process.lower() not in sections:
        raise ModelError(f"{path} has no section {process}")
    found = [path]
    for name in INCLUDE.findall(sections[process.lower()]):
        included = path.parent / name
        if not included.is_file():
            raise ModelError(f"{path} section {process} includes {included}, which is missing")
        found.append(included)
    return found


def digest(path, process):
    """A digest of the text of every model file that a process reads."""
    hashed = hashlib.sha256()
    for name in files(path, process):
        hashed.update(name.name.encode() + b"\0" + name.read_bytes() + b"\0")
    return hashed.hexdigest()
