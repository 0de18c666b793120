# Setup refused by a distribution's own python3

Seen: `make setup` failed with "error: externally-managed-environment" on a machine whose first python3 on PATH was the distribution's own (Debian's 3.13), because it ran `python3 -m pip install` outside a virtual environment.

Cause: the Makefile used whichever python3 came first on PATH, and a distribution's python refuses pip outside a venv.

Fix: `make setup` makes one venv, build/venv, from $PYTHON_EXE (the python that has the kit's klayout module, with its site packages visible) and installs requirements.txt into it. Every make target, test and command bench of signoff/pa.toml runs build/venv/bin/python, and .ci/run makes the venv after `make clean`.

Run: `bash .ci/run` in a fresh clone with /usr/bin first on PATH and an empty HOME, as recorded in the README.
