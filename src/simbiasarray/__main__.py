from simbiasarray.cli import main

raise SystemExit(main())
