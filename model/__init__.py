"""Linear periodically time-varying model of the Carotor core."""
