set sizes {cell csc_driver ports {} devices {}}
