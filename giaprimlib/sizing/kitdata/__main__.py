# Kit table generator entry

import sys

from giaprimlib.sizing.kitdata.measure import main

sys.exit(main())
