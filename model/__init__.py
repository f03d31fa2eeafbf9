"""Phase-domain model of the Agaris loop."""
