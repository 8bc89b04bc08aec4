* Library stub of a kit that lacks its model files
