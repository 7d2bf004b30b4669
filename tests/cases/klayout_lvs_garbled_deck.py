# Stand-in for the kit's LVS deck that runs but prints a summary the step cannot read

import sys

print("LVS run of", " ".join(sys.argv[1:]))
print("| Status | maybe |")
print("| Result | netlists look alike |")
