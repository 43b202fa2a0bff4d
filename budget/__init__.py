"""Error budget of lizard-vref: device sigmas from pair benches, sensitivities from the macro."""
