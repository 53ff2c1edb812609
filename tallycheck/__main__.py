from tallycheck.cli import main

raise SystemExit(main())
