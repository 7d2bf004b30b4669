# Stand-in for the kit's LVS deck that prints a passing summary and then exits with an error

import sys

print("LVS run of", " ".join(sys.argv[1:]))
print("| Status           | PASS    |")
print("| Outcome          | Comparison mode: PASS (netlists match).    |")
print("LVS | ERROR   | the report database cannot be written")
sys.exit(1)
