# gm/ID script picked up the wrong kit

The first run of `pointsense/gmid.py` took its model path from `$PDK`, which on this machine names another kit.

- Cause: `$PDK` is a machine-wide default that does not follow the project.
- Fix: the script builds every path from `$PDK_ROOT/ihp-sg13g2`, and it fails when that folder or the corner library is missing.
