"""The ground-return bench (review R31): `python3 -m kolvar.returns`, a sign-off command bench.
The cases and what it prints are in kolvar/inductors.py."""
from kolvar.inductors import main_returns

if __name__ == "__main__":
    main_returns()
