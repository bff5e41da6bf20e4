* defaults of model/cavlume.va, fitted at typical
.model cavlume_fit cavlume
