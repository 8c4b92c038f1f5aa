from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/concorr.osdi"
