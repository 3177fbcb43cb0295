* aoi31 stand-in, read only for its name
